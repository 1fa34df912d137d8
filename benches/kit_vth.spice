* kit_vth: extrapolated threshold of one @device@ (@polarity@) at corner @corner@, W @w_um@ um, L @l_um@ um, supply @supply_v@ V.
* A template: designsizer/kit/gmidreport.py fills the @-marked fields for the kit threshold comparison.
* Source and body at 0; supply and gate sources carry the polarity, so a pfet sees negative vg and vd.
* sweep.txt (wrdata pairs): |VGS| at the device gate and |ID|, one row a gate step.
@corner_header@

Vsup sup 0 dc @supply_signed_v@
Vsense sup dr dc 0
Rd dr d @rd_ohm@
Vg gin 0 dc 0
Rg gin g @rg_ohm@
XM1 d g 0 0 @device@ W=@w_um@ L=@l_um@ M=1

.control
dc Vg 0 @gate_stop_v@ @gate_step_v@
let vg_v = abs(v(g))
let id_a = abs(vsense#branch)
wrdata sweep.txt vg_v id_a
.endc
.end
