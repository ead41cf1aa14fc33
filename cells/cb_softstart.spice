* ----------------------------------------------------------------------------
* cb_softstart.spice   soft-start ramp with two-step hold
* ----------------------------------------------------------------------------

.subckt cb_softstart VDDA AGND EN BIASOK IBSS FB SS

* ------------------------------------------------------------ release
XMPR1   hold          EN        VDDA          VDDA  sg13_hv_pmos w=2u  l=0.5u  $ logic, 3.3 V gate length
XMPR2   hold          BIASOK    VDDA          VDDA  sg13_hv_pmos w=2u  l=0.5u  $ logic, 3.3 V gate length
XMNR1   hold          EN        hold_mid      AGND  sg13_hv_nmos w=2u  l=0.6u  $ two in series
XMNR2   hold_mid      BIASOK    AGND          AGND  sg13_hv_nmos w=2u  l=0.6u  $ two in series
XMPRUN  run           hold      VDDA          VDDA  sg13_hv_pmos w=2u  l=0.5u  $ logic, 3.3 V gate length
XMNRUN  run           hold      AGND          AGND  sg13_hv_nmos w=1u  l=0.6u  $ logic, 3.3 V gate length

* ------------------------------------------------------------ enable delay
* SS is discharged while held with EN late high, which covers a brown-out for as long as it lasts
* and the first 1.4 us of a shutdown, and follows FB while held with EN late low. The delay (1.4 to
* 1.7 us typical, 0.8 us fast, 2.8 us slow) outlasts the 0.2 us between EN and BIASOK rising, so a
* release into a pre-charged output keeps the value held at FB. EN is read with a low threshold,
* so that an EN that sags with the supply still reads high.
XMPEI   en_n          EN        VDDA          VDDA  sg13_hv_pmos w=1u  l=2u    $ weak, trips near 0.9 V
XMNEI   en_n          EN        AGND          AGND  sg13_hv_nmos w=2u  l=0.6u  $ strong, trips near 0.9 V
XRDLY   en_n          delay     AGND          rhigh w=0.5u l=338u b=0          $ 1 Mohm, narrowest for area
XCDLY   delay         AGND      cap_cmim      w=36.5u l=36.5u                  $ 2 pF, tau 2 us
XMPDL1  en_late       delay     VDDA          VDDA  sg13_hv_pmos w=2u  l=0.5u  $ logic, 3.3 V gate length
XMNDL1  en_late       delay     AGND          AGND  sg13_hv_nmos w=1u  l=0.6u  $ logic, 3.3 V gate length
XMPDL2  en_late_n     en_late   VDDA          VDDA  sg13_hv_pmos w=2u  l=0.5u  $ logic, 3.3 V gate length
XMNDL2  en_late_n     en_late   AGND          AGND  sg13_hv_nmos w=1u  l=0.6u  $ logic, 3.3 V gate length

* ------------------------------------------------------------ hold steps
* discharge, while held with EN late high
XMPDA   discharge_mid run       VDDA          VDDA  sg13_hv_pmos w=4u  l=0.5u  $ series pair, pulls up from a 1.2 V supply
XMPDB   discharge     en_late_n discharge_mid VDDA  sg13_hv_pmos w=4u  l=0.5u  $ series pair, pulls up from a 1.2 V supply
XMNDA   discharge     run       AGND          AGND  sg13_hv_nmos w=1u  l=0.6u  $ logic, 3.3 V gate length
XMNDB   discharge     en_late_n AGND          AGND  sg13_hv_nmos w=1u  l=0.6u  $ logic, 3.3 V gate length

* follow FB, while held with EN late low
XMPFA   follow_mid    run       VDDA          VDDA  sg13_hv_pmos w=2u  l=0.5u  $ series pair
XMPFB   follow        en_late   follow_mid    VDDA  sg13_hv_pmos w=2u  l=0.5u  $ series pair
XMNFA   follow        run       AGND          AGND  sg13_hv_nmos w=1u  l=0.6u  $ logic, 3.3 V gate length
XMNFB   follow        en_late   AGND          AGND  sg13_hv_nmos w=1u  l=0.6u  $ logic, 3.3 V gate length

* ------------------------------------------------------------ ramp capacitor
* As EN rises, the comparator's tail wakes and lifts SS by 16 to 31 mV through its SS inputs,
* while SS still follows FB. As the hold ends, XCKICK takes 10 mV back and FB sheds its own
* share through the divider, so SS starts about 8 mV below FB at typical and slow. At fast
* the charge left on IBSS adds a step, and SS starts up to 14 mV above FB.
* While held, XMPPASS is off and IBSS floats when EN is low, near 0.24 V at typical, 0 V at
* slow and 3.5 V at fast (leakage at 125 C). The mirror must first bring IBSS up to SS, so the
* ramp begins about 1.3 us after the hold ends at typical and 2.5 us at slow.
XMPPASS IBSS          hold      SS            VDDA  sg13_hv_pmos w=2u  l=0.5u  $ IBSS to SS once released
XMNDIS  SS            discharge AGND          AGND  sg13_hv_nmos w=4u  l=0.6u  $ empties 11 pF within 1 us from a 1.2 V gate
XMNFOL  SS            follow    FB            AGND  sg13_hv_nmos w=1u  l=0.6u  $ small, FB already sits behind 300 kohm
XCSS1   SS            AGND      cap_cmim      w=61.5u l=61.5u                  $ 5.7 pF unit under the MIM area limit
XCSS2   SS            AGND      cap_cmim      w=61.5u l=61.5u                  $ 11.4 pF in all, 4.5 mV/us from 52 nA
XCKICK  SS            hold      cap_cmim      w=4.8u  l=4.8u                   $ 35 fF, -10 mV on SS as hold falls

* ------------------------------------------------------------ wire loads
XCW1    IBSS          AGND      cparasitic    c=20f
XCW2    delay         AGND      cparasitic    c=5f

.ends cb_softstart
