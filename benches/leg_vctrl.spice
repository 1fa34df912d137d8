* leg_vctrl: R_leg of one unit leg against vctrl at @corner@
@corner_header@
.include @leg@

Va a 0 {@vcm_v@ + @dv_v@/2}
Vb b 0 {@vcm_v@ - @dv_v@/2}
Vctrl vctrl 0 0
Xleg a b vctrl 0 ds_rmos_leg

.control
dc Vctrl @vctrl_start_v@ @vctrl_stop_v@ @vctrl_step_v@
let r_leg = (v(a) - v(b)) / -i(Va)
wrdata leg.txt r_leg
.endc
.end
