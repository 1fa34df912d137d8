* leg_vctrl: one unit leg ds_rmos_leg at corner @corner@, @dv_v@ V across it centred on vcm
* (@vcm_v@ V), a on the high side, vctrl swept from @vctrl_start_v@ to @vctrl_stop_v@ V in
* @vctrl_step_v@ V. A template: designsizer/linearity.py (make linearity) fills the @-marked fields.
* leg.txt (wrdata pair): vctrl and R_leg = dv / I(a).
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
