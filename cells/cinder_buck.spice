* ----------------------------------------------------------------------------
* cinder_buck.spice   hysteretic buck converter macro
* ----------------------------------------------------------------------------

.subckt cinder_buck VDDA VDDP AGND PGND EN VREF VOUT SW

xcore        VDDA AGND EN VOUT SW VREF SS IBSS BIASOK CMP FB  cb_core
xsoftstart   VDDA AGND EN BIASOK IBSS FB SS                  cb_softstart
xnonoverlap  VDDP PGND EN BIASOK CMP GP GN                   cb_nonoverlap
xpower       VDDP PGND SW GP GN                              cb_power

* wire loads between the blocks
xwire_gp     GP     PGND cparasitic c=150f   $ wide Metal3 strap along the MP array
xwire_gn     GN     PGND cparasitic c=120f   $ wide Metal3 strap along the MN array
xwire_sw     SW     PGND cparasitic c=200f   $ switch node bus to pad and divider
xwire_cmp    CMP    AGND cparasitic c=30f    $ core to non-overlap generator
xwire_biasok BIASOK AGND cparasitic c=40f    $ runs to soft-start and non-overlap
xwire_ss     SS     AGND cparasitic c=20f
xwire_ibss   IBSS   AGND cparasitic c=15f
xwire_fb     FB     AGND cparasitic c=30f    $ shielded run from the core to the hold switch

.ends cinder_buck
