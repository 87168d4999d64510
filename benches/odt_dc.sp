odt_dc: termination resistance of odt_array over the 64 codes
* ------------------------------------------------------------------------------
* odt_dc.sp     odt_array termination sweep at 0.5 VDDQ
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vvddq     vddq     0      {vddq}

* ---------------------------------------------------------------- inputs
* en high turns on every enabled leg; code bits follow the swept code voltage
Ven       en_src   0      {vddq}
Ren       en_src   en     50
Vcode     code     0      0
Bcode0    code0    0      V = {vddq} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
Bcode1    code1    0      V = {vddq} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
Bcode2    code2    0      V = {vddq} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
Bcode3    code3    0      V = {vddq} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
Bcode4    code4    0      V = {vddq} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bcode5    code5    0      V = {vddq} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Rcode0    code0    c0     50
Rcode1    code1    c1     50
Rcode2    code2    c2     50
Rcode3    code3    c3     50
Rcode4    code4    c4     50
Rcode5    code5    c5     50

* ---------------------------------------------------------------- pad force
Vpad      pad      0      dc {vddq/2} ac 1

* ---------------------------------------------------------------- device
Xtermination en c0 c1 c2 c3 c4 c5 pad vddq vss odt_array
Vvss      vss      0      0
.csparam supply = {vddq}
.csparam target = 60

.control
set num_threads=1

* ---------------------------------------------------------------- code sweep
* A DC sweep starts each code from the last solution; separate operating
* points took about 180 iterations each.
dc Vcode 0 63 1
let conductance = i(Vpad) / (v(vddq) - v(pad))
let resistance = 1 / conductance
let code = 0
let value = 0
let found = -1
while code < 64
  let value = resistance[code]
  echo "rtt_code$&code = $&value"
  let code = code + 1
end

* ---------------------------------------------------------------- body share
* Share of each half leg's drop across its rppd body at code 63
let shares = vector(22)
let shares[0] = (v(xtermination.drain_b0_west)[63] - v(xtermination.rail_b0_west)[63]) / (v(vddq)[63] - v(xtermination.rail_b0_west)[63])
let shares[1] = (v(xtermination.drain_b0_east)[63] - v(xtermination.rail_b0_east)[63]) / (v(vddq)[63] - v(xtermination.rail_b0_east)[63])
let shares[2] = (v(xtermination.drain_b1_west)[63] - v(xtermination.rail_b1_west)[63]) / (v(vddq)[63] - v(xtermination.rail_b1_west)[63])
let shares[3] = (v(xtermination.drain_b1_east)[63] - v(xtermination.rail_b1_east)[63]) / (v(vddq)[63] - v(xtermination.rail_b1_east)[63])
let shares[4] = (v(xtermination.drain_b2_west)[63] - v(xtermination.rail_b2_west)[63]) / (v(vddq)[63] - v(xtermination.rail_b2_west)[63])
let shares[5] = (v(xtermination.drain_b2_east)[63] - v(xtermination.rail_b2_east)[63]) / (v(vddq)[63] - v(xtermination.rail_b2_east)[63])
let shares[6] = (v(xtermination.drain_u3a_west)[63] - v(xtermination.rail_u3a_west)[63]) / (v(vddq)[63] - v(xtermination.rail_u3a_west)[63])
let shares[7] = (v(xtermination.drain_u3a_east)[63] - v(xtermination.rail_u3a_east)[63]) / (v(vddq)[63] - v(xtermination.rail_u3a_east)[63])
let shares[8] = (v(xtermination.drain_u4a_west)[63] - v(xtermination.rail_u4a_west)[63]) / (v(vddq)[63] - v(xtermination.rail_u4a_west)[63])
let shares[9] = (v(xtermination.drain_u4a_east)[63] - v(xtermination.rail_u4a_east)[63]) / (v(vddq)[63] - v(xtermination.rail_u4a_east)[63])
let shares[10] = (v(xtermination.drain_u4b_west)[63] - v(xtermination.rail_u4b_west)[63]) / (v(vddq)[63] - v(xtermination.rail_u4b_west)[63])
let shares[11] = (v(xtermination.drain_u4b_east)[63] - v(xtermination.rail_u4b_east)[63]) / (v(vddq)[63] - v(xtermination.rail_u4b_east)[63])
let shares[12] = (v(xtermination.drain_u5a_west)[63] - v(xtermination.rail_u5a_west)[63]) / (v(vddq)[63] - v(xtermination.rail_u5a_west)[63])
let shares[13] = (v(xtermination.drain_u5a_east)[63] - v(xtermination.rail_u5a_east)[63]) / (v(vddq)[63] - v(xtermination.rail_u5a_east)[63])
let shares[14] = (v(xtermination.drain_u5b_west)[63] - v(xtermination.rail_u5b_west)[63]) / (v(vddq)[63] - v(xtermination.rail_u5b_west)[63])
let shares[15] = (v(xtermination.drain_u5b_east)[63] - v(xtermination.rail_u5b_east)[63]) / (v(vddq)[63] - v(xtermination.rail_u5b_east)[63])
let shares[16] = (v(xtermination.drain_u5c_west)[63] - v(xtermination.rail_u5c_west)[63]) / (v(vddq)[63] - v(xtermination.rail_u5c_west)[63])
let shares[17] = (v(xtermination.drain_u5c_east)[63] - v(xtermination.rail_u5c_east)[63]) / (v(vddq)[63] - v(xtermination.rail_u5c_east)[63])
let shares[18] = (v(xtermination.drain_u5d_west)[63] - v(xtermination.rail_u5d_west)[63]) / (v(vddq)[63] - v(xtermination.rail_u5d_west)[63])
let shares[19] = (v(xtermination.drain_u5d_east)[63] - v(xtermination.rail_u5d_east)[63]) / (v(vddq)[63] - v(xtermination.rail_u5d_east)[63])
let shares[20] = (v(xtermination.drain_base_west)[63] - v(xtermination.rail_base_west)[63]) / (v(vddq)[63] - v(xtermination.rail_base_west)[63])
let shares[21] = (v(xtermination.drain_base_east)[63] - v(xtermination.rail_base_east)[63]) / (v(vddq)[63] - v(xtermination.rail_base_east)[63])
let share_min = vecmin(shares)
echo "body_share_min = $&share_min"

* ---------------------------------------------------------------- reach
* Conductance to spare beyond 60 ohm at either end of the code range
let strong_margin = 100 * (conductance[63] * target - 1)
let weak_margin = 100 * (1 - conductance[0] * target)
echo "strong_margin_pct = $&strong_margin"
echo "weak_margin_pct = $&weak_margin"
let error = abs(resistance - target)
let best = vecmin(error)
let code = 0
while code < 64
  if error[code] = best
    if found < 0
      let found = code
    end
  end
  let code = code + 1
end
echo "code_60_ohm = $&found"

* ---------------------------------------------------------------- linearity
* DNL after removing offset and gain: step over the end-point LSB, less one
let lsb = (conductance[63] - conductance[0]) / 63
let steps = conductance[1,63] - conductance[0,62]
let dnl = steps / lsb - 1
let dnl_max = vecmax(abs(dnl))
echo "dnl_max_lsb = $&dnl_max"
let monotonic = vecmin(steps) gt 0
echo "monotonic = $&monotonic"

* ---------------------------------------------------------------- pad capacitance
* Termination on at code 63, at 0.5 VDDQ and 100 MHz
alter Vcode dc = 63
ac lin 1 100meg 100meg
let admittance = -i(Vpad) / v(pad)
let pad_cap = 1e15 * real(imag(admittance) / (2 * pi * frequency))
echo "pad_cap_ff = $&pad_cap"

shell sh $ROOT/benches/cpu_time.sh
.endc
.end
