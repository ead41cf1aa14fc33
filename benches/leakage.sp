* PMOS off-current per um at four channel lengths
* ----------------------------------------------------------------------------
* leakage.sp   PMOS off-current against channel length
* ----------------------------------------------------------------------------

* supply and drains
VSOURCE  vs      0  {vdd}
VDRAIN1  d_l0p5  0  0
VDRAIN2  d_l0p6  0  0
VDRAIN3  d_l0p8  0  0
VDRAIN4  d_l1p0  0  0

* devices held off, 100 um in 10 um fingers
XMP1  d_l0p5  vs  vs  vs  sg13_hv_pmos  w=100u  l=0.5u  ng=10
XMP2  d_l0p6  vs  vs  vs  sg13_hv_pmos  w=100u  l=0.6u  ng=10
XMP3  d_l0p8  vs  vs  vs  sg13_hv_pmos  w=100u  l=0.8u  ng=10
XMP4  d_l1p0  vs  vs  vs  sg13_hv_pmos  w=100u  l=1.0u  ng=10

.control
save i(vdrain1) i(vdrain2) i(vdrain3) i(vdrain4)
tran 1n 200n

* drain current at the settled end of the run, pA per um of the 100 um width
let last = length(time) - 1
let ioff_pa_um_l0p5 = i(vdrain1)[last] * 1e12 / 100
let ioff_pa_um_l0p6 = i(vdrain2)[last] * 1e12 / 100
let ioff_pa_um_l0p8 = i(vdrain3)[last] * 1e12 / 100
let ioff_pa_um_l1p0 = i(vdrain4)[last] * 1e12 / 100
print ioff_pa_um_l0p5 ioff_pa_um_l0p6 ioff_pa_um_l0p8 ioff_pa_um_l1p0
.endc

.end
