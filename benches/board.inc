* ----------------------------------------------------------------------------
* board.inc   supply, reference, enable, inductor, capacitor and load
* ----------------------------------------------------------------------------
* Each bench sets, before it includes this file:
*   iload                        load current, A
*   en_start en_end en_at        EN as a share of the supply, before and after its edge at en_at
*   sup_start sup_ramp           supply at t = 0, reaching vdd at sup_ramp
*   dip_at dip_edge dip_width dip_level   one supply dip, or dip_at past the run for none

* supply
VSUPPLY  supply  0  PWL(0 {sup_start*vdd} {sup_ramp} {vdd} {dip_at} {vdd} {dip_at+dip_edge} {dip_level}
+                       {dip_at+dip_edge+dip_width} {dip_level} {dip_at+2*dip_edge+dip_width} {vdd})

* power pin, 50 mohm and 10 uF
RSUPPLYP supply  vddp_board 50m
CDECAPP  vddp_board decap_esr 10u
RDECAPP  decap_esr 0 10m
VPINP    vddp_board vddp 0

* analog pin, 10 ohm and 100 nF
RSUPPLYA supply  vdda_board 10
CDECAPA  vdda_board 0 100n
VPINA    vdda_board vdda 0

* reference, 0.6 V through 10 kohm
* ref_kick lifts the reference from 2 to 30 ns, for a loop bench to start the high side.
.param ref_kick=0
VREFSRC  ref_source 0 PWL(0 0.6 1n 0.6 2n {0.6+ref_kick} 30n {0.6+ref_kick} 31n 0.6)
RREF     ref_source vref 10k

* enable, a 10 ns edge through 1 kohm, following the supply
VENWAVE  en_wave 0 PWL(0 {en_start} {en_at} {en_start} {en_at+10n} {en_end})
BEN      en_source 0 V = v(supply) * v(en_wave)
REN      en_source en 1k

* inductor, 2.2 uH, 0.1 ohm DCR, AC loss as 829 ohm across it (Q = 30 at 2 MHz)
LIND     sw  lx 2.2u
RACLOSS  sw  lx 829
VSENSEL  lx  ly 0
RDCR     ly  vout 0.1

* output capacitor, 4.7 uF with 10 mohm ESR, and the load
COUT     vout cout_esr 4.7u
RESR     cout_esr 0 10m
VSENSEO  vout vload 0
RLOAD    vload 0 {1.2/iload}
