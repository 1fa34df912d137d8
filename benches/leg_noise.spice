* leg_noise: short-circuit noise current of one unit leg at @corner@, vctrl @vctrl_v@ V
@corner_header@
.include @leg@

* both ends at vcm, as at an op-amp output and a virtual ground
Va a 0 dc @vcm_v@ ac 1
Vb b 0 dc @vcm_v@
Vctrl vctrl 0 @vctrl_v@
Xleg a b vctrl 0 ds_rmos_leg
* the current out at b as a voltage, 1 V per A, for .noise
Hsense out 0 Vb 1

* the leg's poly part alone, at the same bias
Vpa pa 0 {@vcm_v@ + @dv_v@/2}
Vpb pb 0 {@vcm_v@ - @dv_v@/2}
@poly_line@

.control
op
let r_poly = @dv_v@ / -i(Vpa)
wrdata op.txt r_poly
noise v(out) Va dec @points@ @f_start_hz@ @f_stop_hz@ 1
setplot noise1
* frequency and value pairs: input-referred and output spectra, then each device's
wrdata spectra.txt inoise_spectrum onoise_spectrum @spectra@
.endc
.end
