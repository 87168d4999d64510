* ------------------------------------------------------------------------------
* pad_esd.spice     pad ESD diodes and bump metal load
* ------------------------------------------------------------------------------
.subckt pad_esd pad vddq vss

* ---------------------------------------------------------------- ESD diodes
* Three 2 kV units a side give about 155 fF of junction at 0.5 VDDQ.
XDvddq    vddq     pad      vss      diodevdd_2kv m=3
XDvss     vddq     pad      vss      diodevss_2kv m=3

* ---------------------------------------------------------------- bump and pad metal
* Estimate: micro-bump and its landing pad about 20 fF, top-metal pad and the
* 100 um route to the driver and termination taps about 25 fF.
CW_bump   pad      vss      20f
CW_route  pad      vss      25f

.ends pad_esd
