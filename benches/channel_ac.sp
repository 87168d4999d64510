channel_ac: victim loss and crosstalk of the interposer ladder
* ------------------------------------------------------------------------------
* channel_ac.sp     interposer channel loss and crosstalk
* ------------------------------------------------------------------------------
* Every port sits in 50 ohm and each source is 2 V ac behind 50 ohm, so a
* port voltage reads directly as an S-parameter.

* ---------------------------------------------------------------- victim driven
Vsource_v      drive_v    0          dc 0 ac 2
Rsource_v      drive_v    v_near_v   50
Rload_v_near_a v_near_a   0          50
Rload_v_near_b v_near_b   0          50
Rload_v_far_a  v_far_a    0          50
Rload_v_far_v  v_far_v    0          50
Rload_v_far_b  v_far_b    0          50
Xchannel_v     v_near_a v_near_v v_near_b v_far_a v_far_v v_far_b 0 channel

* ---------------------------------------------------------------- aggressor driven
Vsource_a      drive_a    0          dc 0 ac 2
Rsource_a      drive_a    a_near_a   50
Rload_a_near_v a_near_v   0          50
Rload_a_near_b a_near_b   0          50
Rload_a_far_a  a_far_a    0          50
Rload_a_far_v  a_far_v    0          50
Rload_a_far_b  a_far_b    0          50
Xchannel_a     a_near_a a_near_v a_near_b a_far_a a_far_v a_far_b 0 channel

.control
set num_threads=1
ac dec 67 1e7 1e10

* Figures in dB
meas ac s21_1g     find vdb(v_far_v)  at=1e9
meas ac s21_10g    find vdb(v_far_v)  at=1e10
meas ac next_1g    find vdb(a_near_v) at=1e9
meas ac fext_1g    find vdb(a_far_v)  at=1e9
meas ac next_10g   find vdb(a_near_v) at=1e10
meas ac fext_10g   find vdb(a_far_v)  at=1e10
let loss_1g  = -s21_1g
let loss_10g = -s21_10g
print loss_1g loss_10g
.endc
.end
