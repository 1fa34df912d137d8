* gmid_sweep: gm/ID sweep of @device@ at corner @corner@, one @w_um@ um finger a length, all drains at vd.
* A template: designsizer/kit/gmid.py (make tables) fills the @-marked fields and writes one deck a device,
* finger width and corner into build/tables/DEVICE__wWIDTH__CORNER/.
* Source at 0; gate, drain and body sources carry the polarity (@polarity@), so a pfet sees negative vg and vd.
* dc_K.txt: vg then @dc_count@ operating-point values a row, one row a grid vgs, for block K (one vds, vsb).
* noise_K.txt: drain-current noise generators of each instance at 1 Hz and 10 Hz for each grid vgs.
@corner_header@

Vg g 0 dc 0 ac 1
Vd d 0 dc 0
Vb b 0 dc 0
* all drain currents pass vm, so the noise output is the sum of every instance's drain noise current
Vm d dm 0
Hsense sense 0 Vm 1
@devices@

.control
set wr_singlescale
set appendwrite
@blocks@
.endc
.end
