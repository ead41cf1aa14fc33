* ----------------------------------------------------------------------------
* cb_softstart.spice   soft-start ramp with discharge
* ----------------------------------------------------------------------------

.subckt cb_softstart VDDA AGND EN BIASOK IBSS SS

* ------------------------------------------------------------ release
XMPR1   hold      EN        VDDA      VDDA      sg13_hv_pmos w=2u  l=0.5u        $ logic, 3.3 V gate length
XMPR2   hold      BIASOK    VDDA      VDDA      sg13_hv_pmos w=2u  l=0.5u        $ logic, 3.3 V gate length
XMNR1   hold      EN        hold_mid  AGND      sg13_hv_nmos w=2u  l=0.6u        $ two in series
XMNR2   hold_mid  BIASOK    AGND      AGND      sg13_hv_nmos w=2u  l=0.6u        $ two in series

* ------------------------------------------------------------ ramp capacitor
XMPPASS IBSS      hold      SS        VDDA      sg13_hv_pmos w=2u  l=0.5u        $ parks IBSS at VDDA while held, so none of it is lost
XMNDIS  SS        hold      AGND      AGND      sg13_hv_nmos w=4u  l=0.6u        $ empties 11 pF within 1 us from a 1.2 V gate
XCSS    SS        AGND      cap_cmim w=87u l=87u                                 $ 11.4 pF, 4.5 mV/us from 52 nA
XCW1    IBSS      AGND      cparasitic c=20f

.ends cb_softstart
