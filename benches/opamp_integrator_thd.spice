* opamp_integrator_thd: THD of a lossy integrator of unit legs and ds_fd_opamp at @corner@ (@case@)
@corner_header@
.include @netlist@
.include @leg@

Vdd vdd 0 1.8
Vvcm vcm 0 @vcm_v@
Ibias ibias 0 @ibias_a@
Vctrl vctrl 0 @vctrl_v@
Vsp sp 0 dc @vcm_v@ sin(@vcm_v@ @side_v@ @f_hz@)
Vsn sn 0 dc @vcm_v@ sin(@vcm_v@ -@side_v@ @f_hz@)
* integrator load: each output to the opposite virtual ground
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
* operating point (wrdata pairs)
wrdata op.txt idd_a v(outp) v(outn) check_a
tran @step_s@ @stop_s@ 0 @step_s@
linearize v(outp) v(outn)
wrdata tran.txt v(outp) v(outn)
.endc
.end
