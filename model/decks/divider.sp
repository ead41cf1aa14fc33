divider ratio and injection network of the drawn core
* ----------------------------------------------------------------------------
* divider.sp   divider ratio and injection network, AC at SW
* ----------------------------------------------------------------------------

.include header.spice
.include params.inc
.include cells.spice

* ---------------------------------------------------------------- supply
VSUPPLY  supply      0           {vdd}
RSUPPLYA supply      vdda_board  10
CDECAPA  vdda_board  0           100n
VPINA    vdda_board  vdda        0

VREFSRC  ref_source  0           0.6
RREF     ref_source  vref        10k

VENSRC   en_source   0           {vdd}
REN      en_source   en          1k

* SS parked at its end value, so the comparator compares FB with REF
VSSSRC   ss_source   0           {vdd-0.5}
RSS      ss_source   ss          100k

* ---------------------------------------------------------------- VOUT and SW
* VOUT sits on the output capacitor's 10 mohm and SW on the switches' 1 ohm, both far below
* the network's impedances, so VOUT is an AC ground and SW carries the AC input.
VOUTSRC  vout_source 0           1.2
ROUT     vout_source vout        10m
VSWSRC   sw_source   0           DC 1.2 AC 1
RSW      sw_source   sw          1

XDUT vdda 0 en vout sw vref ss ibss biasok cmp fb cb_core

* ---------------------------------------------------------------- next stages
XCSS     ibss        0           cap_cmim w=58u l=58u
XMPNEXT  next        cmp         vdda vdda sg13_hv_pmos w=4u l=0.5u
XMNNEXT  next        cmp         0    0    sg13_hv_nmos w=2u l=0.6u

* wire loads between the blocks
XWIREFB      fb      0  cparasitic c=30f
XWIRECMP     cmp     0  cparasitic c=30f
XWIREBIASOK  biasok  0  cparasitic c=40f

.nodeset v(xdut.xbias_pbias)=2.37 v(xdut.xbias_nbias)=0.81
.nodeset v(xdut.xbias_degeneration)=0.11 v(xdut.xbias_sense)=3.18

.control
op
let ratio = v(fb) / v(vout)
let divider_current = i(voutsrc)
let supply_v = v(supply)
print ratio divider_current supply_v

* The network is fitted up to 200 kHz, because above about 300 kHz the substrate capacitance
* along Rr shunts SW and delays the ramp. The band runs on to 10 MHz to measure that delay.
ac dec 20 1k 10meg
let h_real = real(v(fb) / v(sw))
let h_imag = imag(v(fb) / v(sw))
let y_real = real(-i(vswsrc) / v(sw))
let y_imag = imag(-i(vswsrc) / v(sw))
set wr_singlescale
set wr_vecnames
wrdata ac.dat h_real h_imag y_real y_imag
.endc

.end
