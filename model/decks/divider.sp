divider ratio and injection network of the drawn core
* ----------------------------------------------------------------------------
* divider.sp   divider ratio and injection network, AC at SW
* ----------------------------------------------------------------------------

.include header.spice
.include params.inc
.include cells.spice

* supply, reference and enable
VSUPPLY  vdda  0  {vdd}
VREF     vref  0  0.6
VEN      en    0  {vdd}
VSS      ss    0  {vdd-0.5}

* VOUT held at 1.2 V, SW on its own source with an AC part
VOUT     vout  0  1.2
VSW      sw    0  DC 1.2 AC 1

XDUT vdda 0 en vout sw vref ss ibss biasok cmp fb cb_core
CSS      ibss  0  11.4p
CNEXT    cmp   0  10f

.nodeset v(xdut.xbias_pbias)=2.37 v(xdut.xbias_nbias)=0.81
.nodeset v(xdut.xbias_degeneration)=0.11 v(xdut.xbias_sense)=3.18

.control
op
let ratio = v(fb) / v(vout)
echo "ratio = $&ratio"
ac dec 10 1k 100meg
let h = v(fb)
let y = -i(vsw)
wrdata ac.dat real(h) imag(h) real(y) imag(y)
.endc

.end
