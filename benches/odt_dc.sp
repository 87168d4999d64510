odt_dc: termination resistance of odt_array over the 64 codes
* ------------------------------------------------------------------------------
* odt_dc.sp     odt_array termination sweep at 0.5 VDDQ
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vvddq     vddq     0      {vddq}

* ---------------------------------------------------------------- inputs
* en high turns on every enabled leg; code bits are set by the loop below
Ven       en_src   0      {vddq}
Ren       en_src   en     50
Vcode0    code0    0      0
Vcode1    code1    0      0
Vcode2    code2    0      0
Vcode3    code3    0      0
Vcode4    code4    0      0
Vcode5    code5    0      0
Rcode0    code0    c0     50
Rcode1    code1    c1     50
Rcode2    code2    c2     50
Rcode3    code3    c3     50
Rcode4    code4    c4     50
Rcode5    code5    c5     50

* ---------------------------------------------------------------- pad force
Vpad      pad      0      {vddq/2}

* ---------------------------------------------------------------- device
Xtermination en c0 c1 c2 c3 c4 c5 pad vddq vss odt_array
Vvss      vss      0      0
.csparam supply = {vddq}
.csparam target = 60

.control
set num_threads=1

* Loop vectors live in the constant plot, so every op below must come after them.
let conductance = vector(64)
let resistance = vector(64)
let shares = vector(22)

let code = 0
let rest = 0
let bit = 0
let value = 0
let best = 0
let found = -1

* ---------------------------------------------------------------- code sweep
while code < 64
  let rest = code
  let bit = rest - 2*floor(rest/2)
  alter Vcode0 dc = $&bit * $&supply
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter Vcode1 dc = $&bit * $&supply
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter Vcode2 dc = $&bit * $&supply
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter Vcode3 dc = $&bit * $&supply
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter Vcode4 dc = $&bit * $&supply
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter Vcode5 dc = $&bit * $&supply
  op
  let current = i(Vpad)
  let conductance[code] = current / (v(vddq) - v(pad))
  let resistance[code] = (v(vddq) - v(pad)) / current
  let value = resistance[code]
  echo "rtt_code$&code = $&value"
  let code = code + 1
end

* ---------------------------------------------------------------- body share
* Share of each half leg's drop across its rppd body at code 63, the last
* operating point of the sweep
let shares[0] = (v(xtermination.drain_b0_west) - v(xtermination.rail_b0_west)) / (v(vddq) - v(xtermination.rail_b0_west))
let shares[1] = (v(xtermination.drain_b0_east) - v(xtermination.rail_b0_east)) / (v(vddq) - v(xtermination.rail_b0_east))
let shares[2] = (v(xtermination.drain_b1_west) - v(xtermination.rail_b1_west)) / (v(vddq) - v(xtermination.rail_b1_west))
let shares[3] = (v(xtermination.drain_b1_east) - v(xtermination.rail_b1_east)) / (v(vddq) - v(xtermination.rail_b1_east))
let shares[4] = (v(xtermination.drain_b2_west) - v(xtermination.rail_b2_west)) / (v(vddq) - v(xtermination.rail_b2_west))
let shares[5] = (v(xtermination.drain_b2_east) - v(xtermination.rail_b2_east)) / (v(vddq) - v(xtermination.rail_b2_east))
let shares[6] = (v(xtermination.drain_u3a_west) - v(xtermination.rail_u3a_west)) / (v(vddq) - v(xtermination.rail_u3a_west))
let shares[7] = (v(xtermination.drain_u3a_east) - v(xtermination.rail_u3a_east)) / (v(vddq) - v(xtermination.rail_u3a_east))
let shares[8] = (v(xtermination.drain_u4a_west) - v(xtermination.rail_u4a_west)) / (v(vddq) - v(xtermination.rail_u4a_west))
let shares[9] = (v(xtermination.drain_u4a_east) - v(xtermination.rail_u4a_east)) / (v(vddq) - v(xtermination.rail_u4a_east))
let shares[10] = (v(xtermination.drain_u4b_west) - v(xtermination.rail_u4b_west)) / (v(vddq) - v(xtermination.rail_u4b_west))
let shares[11] = (v(xtermination.drain_u4b_east) - v(xtermination.rail_u4b_east)) / (v(vddq) - v(xtermination.rail_u4b_east))
let shares[12] = (v(xtermination.drain_u5a_west) - v(xtermination.rail_u5a_west)) / (v(vddq) - v(xtermination.rail_u5a_west))
let shares[13] = (v(xtermination.drain_u5a_east) - v(xtermination.rail_u5a_east)) / (v(vddq) - v(xtermination.rail_u5a_east))
let shares[14] = (v(xtermination.drain_u5b_west) - v(xtermination.rail_u5b_west)) / (v(vddq) - v(xtermination.rail_u5b_west))
let shares[15] = (v(xtermination.drain_u5b_east) - v(xtermination.rail_u5b_east)) / (v(vddq) - v(xtermination.rail_u5b_east))
let shares[16] = (v(xtermination.drain_u5c_west) - v(xtermination.rail_u5c_west)) / (v(vddq) - v(xtermination.rail_u5c_west))
let shares[17] = (v(xtermination.drain_u5c_east) - v(xtermination.rail_u5c_east)) / (v(vddq) - v(xtermination.rail_u5c_east))
let shares[18] = (v(xtermination.drain_u5d_west) - v(xtermination.rail_u5d_west)) / (v(vddq) - v(xtermination.rail_u5d_west))
let shares[19] = (v(xtermination.drain_u5d_east) - v(xtermination.rail_u5d_east)) / (v(vddq) - v(xtermination.rail_u5d_east))
let shares[20] = (v(xtermination.drain_base_west) - v(xtermination.rail_base_west)) / (v(vddq) - v(xtermination.rail_base_west))
let shares[21] = (v(xtermination.drain_base_east) - v(xtermination.rail_base_east)) / (v(vddq) - v(xtermination.rail_base_east))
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

shell sh $ROOT/benches/cpu_time.sh
.endc
.end
