* ----------------------------------------------------------------------------
* cb_core.spice   bias, divider and comparator as one cell
* ----------------------------------------------------------------------------

.subckt cb_core VDDA AGND EN VOUT SW REF SS IBSS BIASOK CMP FB

xbias        VDDA AGND EN IBCMP IBSS BIASOK            cb_bias
xdivider     VOUT SW FB AGND                           cb_divider
xcomparator  VDDA AGND EN FB REF SS IBCMP CMP          cb_comparator

* wire loads between the blocks
xwire_ibcmp  IBCMP AGND cparasitic c=15f   $ 60 um of Metal2 from bias to comparator
xwire_fb     FB    AGND cparasitic c=10f   $ short, the divider abuts the input pair
xwire_cmp    CMP   AGND cparasitic c=20f   $ comparator to core edge

.ends cb_core
