pad_cap: small-signal capacitance of pad_esd at 0.5 VDDQ
* ------------------------------------------------------------------------------
* pad_cap.sp     pad_esd capacitance at 0.5 VDDQ
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vvddq     vddq     0      {vddq}
Vvss      vss      0      0

* ---------------------------------------------------------------- pad bias and probe
Vprobe    probe    0      dc {vddq/2} ac 1
Rprobe    probe    pad    50

* ---------------------------------------------------------------- device
Xpad      pad vddq vss pad_esd

.control
set num_threads=1
ac lin 1 100meg 100meg
let admittance = -i(Vprobe) / v(pad)
let capacitance = imag(admittance) / (2 * pi * frequency)
let femtofarad = real(capacitance) * 1e15
echo "pad.cap_ff = $&femtofarad"
.endc
.end
