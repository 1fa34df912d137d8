* opamp_cm_ripple: output CM of ds_fd_opamp under a sine in its integrator load at @corner@ (@case@)
@corner_header@
.include @netlist@

Vdd vdd 0 1.8
Vvcm vcm 0 @vcm_v@
Ibias ibias 0 @ibias_a@
Vsp sp 0 dc @vcm_v@ sin(@vcm_v@ @side_v@ @f_hz@)
Vsn sn 0 dc @vcm_v@ sin(@vcm_v@ -@side_v@ @f_hz@)
* integrator load: each output to the opposite virtual ground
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
* operating point (wrdata pairs)
wrdata op.txt idd_a v(outp) v(outn)
tran @step_s@ @stop_s@ 0 @step_s@
linearize v(outp) v(outn)
wrdata tran.txt v(outp) v(outn)
.endc
.end
