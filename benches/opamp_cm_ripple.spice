* opamp_cm_ripple: ds_fd_opamp in its integrator load at corner @corner@ (@case@), driven through
* its input resistors by a @f_hz@ Hz sine about vcm, @side_v@ V peak on each side. A template:
* designsizer/linearity.py (make linearity) fills the @-marked fields.
* Each side: C_F in series with its lead resistor, and R_F, from the output to the opposite virtual
* ground; R_in from the source of that side to the same virtual ground.
* op.txt (wrdata pairs): idd, outp, outn at the operating point.
* tran.txt (wrdata pairs): outp and outn on a fixed grid of @step_s@ s from 0 to @stop_s@ s.
@corner_header@
.include @netlist@

Vdd vdd 0 1.8
Vvcm vcm 0 @vcm_v@
Ibias ibias 0 @ibias_a@
Vsp sp 0 dc @vcm_v@ sin(@vcm_v@ @side_v@ @f_hz@)
Vsn sn 0 dc @vcm_v@ sin(@vcm_v@ -@side_v@ @f_hz@)
Cfp outp lfp @c_f@
Rlfp lfp vgn @r_lead@
Rfp outp vgn @r_f@
Cfn outn lfn @c_f@
Rlfn lfn vgp @r_lead@
Rfn outn vgp @r_f@
Rip sp vgn @r_in@
Rin sn vgp @r_in@
Cip vgp 0 @c_in@
Cin vgn 0 @c_in@
Rop outp vcm @r_out@
Ron outn vcm @r_out@
Cop outp 0 @c_out@
Con outn 0 @c_out@
XA vgp vgn outp outn vcm ibias vdd 0 @subckt@
* a start at vcm and at the model's inner nodes: without it the op can settle with both outputs near 0
.nodeset @nodeset@

.control
op
let idd_a = -i(vdd)
wrdata op.txt idd_a v(outp) v(outn)
tran @step_s@ @stop_s@ 0 @step_s@
linearize v(outp) v(outn)
wrdata tran.txt v(outp) v(outn)
.endc
.end
