* opamp_integrator_thd: one lossy integrator of ds_fd_opamp at corner @corner@ (@case@) whose input
* and feedback resistors are unit legs ds_rmos_leg at vctrl @vctrl_v@ V, driven by a @f_hz@ Hz sine
* about vcm, @side_v@ V peak on each side. A template: designsizer/linearity.py (make linearity)
* fills the @-marked fields.
* Each side: a leg from the output (poly end) to the opposite virtual ground (MOS end), C_F in series
* with its lead resistor across it, and a leg from the source of that side to the same virtual
* ground. The rest of the load is the integrator load of the loop bench.
* A check leg at the same vctrl holds @dv_v@ V centred on vcm: R_leg = dv / I(Vka).
* op.txt (wrdata pairs): idd, outp, outn and the check leg's current at the operating point.
* tran.txt (wrdata pairs): outp and outn on a fixed grid of @step_s@ s from 0 to @stop_s@ s.
@corner_header@
.include @netlist@
.include @leg@

Vdd vdd 0 1.8
Vvcm vcm 0 @vcm_v@
Ibias ibias 0 @ibias_a@
Vctrl vctrl 0 @vctrl_v@
Vsp sp 0 dc @vcm_v@ sin(@vcm_v@ @side_v@ @f_hz@)
Vsn sn 0 dc @vcm_v@ sin(@vcm_v@ -@side_v@ @f_hz@)
Cfp outp lfp @c_f@
Rlfp lfp vgn @r_lead@
Xfp outp vgn vctrl 0 ds_rmos_leg
Cfn outn lfn @c_f@
Rlfn lfn vgp @r_lead@
Xfn outn vgp vctrl 0 ds_rmos_leg
Xip sp vgn vctrl 0 ds_rmos_leg
Xin sn vgp vctrl 0 ds_rmos_leg
Cip vgp 0 @c_in@
Cin vgn 0 @c_in@
Rop outp vcm @r_out@
Ron outn vcm @r_out@
Cop outp 0 @c_out@
Con outn 0 @c_out@
XA vgp vgn outp outn vcm ibias vdd 0 @subckt@

* check leg
Vka ka 0 {@vcm_v@ + @dv_v@/2}
Vkb kb 0 {@vcm_v@ - @dv_v@/2}
Xcheck ka kb vctrl 0 ds_rmos_leg

* a start at vcm and at the model's inner nodes: without it the op can settle with both outputs near 0
.nodeset @nodeset@

.control
op
let idd_a = -i(vdd)
let check_a = -i(vka)
wrdata op.txt idd_a v(outp) v(outn) check_a
tran @step_s@ @stop_s@ 0 @step_s@
linearize v(outp) v(outn)
wrdata tran.txt v(outp) v(outn)
.endc
.end
