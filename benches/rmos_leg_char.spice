* rmos_leg_char: DC and AC bench of one tuning leg ds_rmos_leg (ports a b vctrl vss).
* A template: designsizer/filter/legchar.py (make characterise) fills the @-marked fields from designs/filter/design.toml
* and writes one deck a corner into build/char/rmos_leg/CORNER/.
* a at vcm + dv/2, b at vcm - dv/2, vss at 0; vctrl swept over @vctrl_count@ fixed points.
* R_leg = dv / I(a); poly part (v(a) - v(xleg.n1)) / I(a); MOS part (v(xleg.n1) - v(b)) / I(a).
* @dc_file@ (wrdata pairs): vctrl r_leg  vctrl r_poly  vctrl r_mos  vctrl i_a  vctrl i_b
* @ac_file@ (wrdata pair):  freq r_ac, with 1 V ac on a at vctrl = @ac_vctrl_v@ V
@corner_header@
.include @netlist@

.param vcm_v = @vcm_v@ dv_v = @dv_v@
Va a 0 dc {vcm_v + dv_v/2} ac 1
Vb b 0 dc {vcm_v - dv_v/2} ac 0
Vctrl vctrl 0 dc 0
Vss vss 0 dc 0
Xleg a b vctrl vss ds_rmos_leg

.control
dc Vctrl @vctrl_start_v@ @vctrl_stop_v@ @vctrl_step_v@
* i_a flows into the leg at a, i_b out of it at b; they differ where junction leakage to vss counts
let i_a = -i(Va)
let i_b = i(Vb)
let r_leg = (v(a) - v(b)) / i_a
let r_poly = (v(a) - v(xleg.n1)) / i_a
let r_mos = (v(xleg.n1) - v(b)) / i_a
wrdata @dc_file@ r_leg r_poly r_mos i_a i_b
alter Vctrl dc = @ac_vctrl_v@
ac lin 1 1 1
let r_ac = 1 / mag(i(Va))
wrdata @ac_file@ r_ac
.endc
.end
