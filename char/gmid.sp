nfet_01v8 gm/ID characterisation at tt, 27 C, VDS = 0.9 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option num_threads=1

* DEVICES UNDER TEST
* Each is 20 um in four 5 um fingers, the finger width used in the cells.
vds d 0 0.9
vgs g 0 0.6
vd015 d d015 0
vd050 d d050 0
vd100 d d100 0
xl015 d015 g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xl050 d050 g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xl100 d100 g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
set num_threads=1
save i(vd015) i(vd050) i(vd100)
save @m.xl015.msky130_fd_pr__nfet_01v8[gm] @m.xl015.msky130_fd_pr__nfet_01v8[gds] @m.xl015.msky130_fd_pr__nfet_01v8[cgg]
save @m.xl050.msky130_fd_pr__nfet_01v8[gm] @m.xl050.msky130_fd_pr__nfet_01v8[gds] @m.xl050.msky130_fd_pr__nfet_01v8[cgg]
save @m.xl100.msky130_fd_pr__nfet_01v8[gm] @m.xl100.msky130_fd_pr__nfet_01v8[gds] @m.xl100.msky130_fd_pr__nfet_01v8[cgg]
dc vgs 0.3 1.8 0.01

* GM/ID, ID/W, FT AND GM*RDS FOR EACH LENGTH
let width = 20
set wr_singlescale
set wr_vecnames
foreach len 015 050 100
  let id = i(vd{$len})
  let gm = @m.xl{$len}.msky130_fd_pr__nfet_01v8[gm]
  let gds = @m.xl{$len}.msky130_fd_pr__nfet_01v8[gds]
  let cgg = @m.xl{$len}.msky130_fd_pr__nfet_01v8[cgg]
  let id_w = id / width
  let gm_id = gm / id
  let ft = gm / (2 * pi * cgg)
  let gm_rds = gm / gds
  wrdata gmid_l{$len}.dat id_w gm_id ft gm_rds
end
.endc
.end
