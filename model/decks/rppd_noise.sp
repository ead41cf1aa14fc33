thermal noise of one rppd resistor against 4kTR
* ----------------------------------------------------------------------------
* rppd_noise.sp   rppd noise density and resistance
* ----------------------------------------------------------------------------

.include header.spice
.include params.inc

* KLU aborts every noise analysis, so the deck asks for Sparse 1.3.
.option sparse

* ---- resistor under test --------------------------------------------------------
* 1 uA sets the operating point and keeps the kit's flicker term far below the
* thermal floor at the spot frequency.
ITEST     0            top          DC 1u AC 1
XRUT      top          0            0 rppd w=1u l=10u b=0

* the simulator's own temperature, as the header sets it
BTEMP     temperature  0            V=temper

.control
op
let resistance  = v(top) / 1u
let temperature = v(temperature)
print resistance
print temperature

noise v(top) itest dec 10 100k 1meg
setplot noise1
let spot = length(frequency) - 1
let spot_frequency = frequency[spot]
let density = onoise_spectrum[spot]
print spot_frequency
print density
.endc

.end
