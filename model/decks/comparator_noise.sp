comparator preamplifier noise and gain in the drawn core
* ----------------------------------------------------------------------------
* comparator_noise.sp   preamplifier noise at FB and gain
* ----------------------------------------------------------------------------

.include header.spice
.include params.inc
.include cells.spice

* KLU aborts every noise analysis, so the deck asks for Sparse 1.3.
.option sparse

* ---- supply, reference and enable --------------------------------------------
VSUPPLY   supply       0            {vdd}
RSUPPLYA  supply       vdda         10
CDECAPA   vdda         0            100n

* The source resistors at REF, FB and SS are kept noiseless, so the figure is
* the core's own noise and not that of the board around it.
VREFSRC   ref_source   0            {ref}
RREF      ref_source   vref         10k noisy=0

VEN       en_source    0            {vdd}
REN       en_source    en           1k

VSS       ss_source    0            {vdd-0.5}
RSS       ss_source    ss           100k noisy=0

* ---- device under test --------------------------------------------------------
* FB sits at REF, where the latch has no defined state. Only the preamplifier's
* outputs are read, which stay linear there.
XDUT      vdda 0 en vout sw vref ss ibss biasok cmp fb cb_core

VHELD     held_source  0            1.2
RHELDOUT  held_source  vout         1
RHELDSW   held_source  sw           1

VFBSRC    fb_source    0            DC {ref} AC 1
RFB       fb_source    fb           1k noisy=0

* ---- next stages --------------------------------------------------------------
XCSS1     ibss         0            cap_cmim w=61.5u l=61.5u
XCSS2     ibss         0            cap_cmim w=61.5u l=61.5u
CBIASOK   biasok       0            50f
XMPNEXT   next         cmp          vdda vdda sg13_hv_pmos w=4u l=0.5u
XMNNEXT   next         cmp          0    0    sg13_hv_nmos w=2u l=0.6u

* The beta multiplier also has a state with no current, so its nodes are
* steered to the running point of the typical corner.
.nodeset v(xdut.xbias_pbias)=2.37        v(xdut.xbias_nbias)=0.81
.nodeset v(xdut.xbias_degeneration)=0.11 v(xdut.xbias_sense)=3.18

.csparam sweep_low  = {sweep_low}
.csparam sweep_high = {sweep_high}

.control
op
let vdda_pin = v(vdda)
let pre_fb   = v(xdut.xcomparator_pre_fb)
let pre_ref  = v(xdut.xcomparator_pre_ref)
print vdda_pin
print pre_fb
print pre_ref

* ---- gain at 100 kHz ----------------------------------------------------------
ac lin 1 100k 100k
let gain = v(xdut.xcomparator_pre_fb) - v(xdut.xcomparator_pre_ref)
let gain_real = real(gain)
let gain_imag = imag(gain)
print gain_real
print gain_imag

* ---- noise spectrum -----------------------------------------------------------
noise v(xdut.xcomparator_pre_fb, xdut.xcomparator_pre_ref) vfbsrc dec 20 $&sweep_low $&sweep_high
setplot noise1
wrdata noise.dat inoise_spectrum
let points = length(frequency)
print points
.endc

.end
