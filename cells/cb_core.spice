* ----------------------------------------------------------------------------
* cb_core.spice   bias, divider and comparator as one cell
* ----------------------------------------------------------------------------

.include cb_bias.spice
.include cb_divider.spice
.include cb_comparator.spice

.subckt cb_core VDDA AGND EN VOUT SW REF SS IBSS BIASOK CMP FB

xbias        VDDA AGND EN IBCMP IBSS BIASOK            cb_bias
xdivider     VOUT SW FB AGND                           cb_divider
xcomparator  VDDA AGND EN FB REF SS IBCMP CMP          cb_comparator

.ends cb_core
