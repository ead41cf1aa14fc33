* ----------------------------------------------------------------------------
* cb_comparator.spice   hysteretic comparator with soft-start input
* ----------------------------------------------------------------------------

.subckt cb_comparator VDDA AGND EN FB REF SS IBCMP CMP

* ---- bias mirror -------------------------------------------------------------
XMPBIAS   IBCMP      IBCMP      VDDA       VDDA       sg13_hv_pmos w=4u    l=2u   $ 10 uA diode, mirror unit
XMPTAIL1  tail       IBCMP      VDDA       VDDA       sg13_hv_pmos w=4u    l=2u   $ preamplifier tail, two units for 20 uA
XMPTAIL2  tail       IBCMP      VDDA       VDDA       sg13_hv_pmos w=4u    l=2u   $ preamplifier tail, two units for 20 uA
XMPLTAIL1 latch_tail IBCMP      VDDA       VDDA       sg13_hv_pmos w=8u    l=2u ng=2 $ latch tail, three double units for 60 uA
XMPLTAIL2 latch_tail IBCMP      VDDA       VDDA       sg13_hv_pmos w=8u    l=2u ng=2 $ latch tail, three double units for 60 uA
XMPLTAIL3 latch_tail IBCMP      VDDA       VDDA       sg13_hv_pmos w=8u    l=2u ng=2 $ latch tail, three double units for 60 uA
XMPNBIAS  nbias      IBCMP      VDDA       VDDA       sg13_hv_pmos w=2u    l=2u   $ half unit, 5 uA
XMNNBIAS  nbias      nbias      AGND       AGND       sg13_hv_nmos w=4u    l=4u   $ reference for the cross-pair tail
XMNXTAIL  cross_tail nbias      AGND       AGND       sg13_hv_nmos w=25.6u l=4u ng=4 $ 6.4 times XMNNBIAS, 32 uA sets the window

* The bias block sinks nothing while EN is low, so the mirror gate is pulled
* to VDDA to keep every tail firmly off.
XMPOFF    IBCMP      en_buf     VDDA       VDDA       sg13_hv_pmos w=1u    l=0.5u $ switch only

* ---- preamplifier --------------------------------------------------------------
* Each side is four 20 um2 units, drawn as a common centroid over two rows.
XMPFB1    pre_fb     FB         tail       tail       sg13_hv_pmos w=20u   l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPFB2    pre_fb     FB         tail       tail       sg13_hv_pmos w=20u   l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPFB3    pre_fb     FB         tail       tail       sg13_hv_pmos w=20u   l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPFB4    pre_fb     FB         tail       tail       sg13_hv_pmos w=20u   l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPREF1   pre_ref    REF        tail       tail       sg13_hv_pmos w=20u   l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPREF2   pre_ref    REF        tail       tail       sg13_hv_pmos w=20u   l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPREF3   pre_ref    REF        tail       tail       sg13_hv_pmos w=20u   l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPREF4   pre_ref    REF        tail       tail       sg13_hv_pmos w=20u   l=1u ng=4 $ 80 um2 a side for offset, moderate inversion

* soft-start clamp and its dummy
XMPSS1    pre_ref    SS         tail       tail       sg13_hv_pmos w=40u   l=1u ng=8 $ matches the REF input
XMPSS2    pre_ref    SS         tail       tail       sg13_hv_pmos w=40u   l=1u ng=8 $ matches the REF input
XMPDUM1   pre_fb     VDDA       tail       tail       sg13_hv_pmos w=40u   l=1u ng=8 $ balances the SS drain load
XMPDUM2   pre_fb     VDDA       tail       tail       sg13_hv_pmos w=40u   l=1u ng=8 $ balances the SS drain load

* resistor loads
* Both loads return through one shared resistor, which lifts the outputs
* without adding differential gain, so the input devices stay saturated with
* FB or SS at 0 V. The output level is the latch inputs' headroom, and the
* latch window shrinks with it. With 15.6 kohm loads the level fell to 0.35 V
* at fast process with wcs rppd and the window at FB to 25.5 mV. Loads of
* 22.6 kohm raise the level and the gain together, so the window holds over
* the passives. Every resistor is drawn as three series segments, and each
* segment is listed here.
XRFB1A    pre_fb      rfb1_1      AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRFB1B    rfb1_1      rfb1_2      AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRFB1C    rfb1_2      pre_fb_mid  AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRFB2A    pre_fb_mid  rfb2_1      AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRFB2B    rfb2_1      rfb2_2      AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRFB2C    rfb2_2      pre_common  AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRREF1A   pre_ref     rref1_1     AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRREF1B   rref1_1     rref1_2     AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRREF1C   rref1_2     pre_ref_mid AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRREF2A   pre_ref_mid rref2_1     AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRREF2B   rref2_1     rref2_2     AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRREF2C   rref2_2     pre_common  AGND rppd w=1u l=14.5u b=0 $ 11.3 kohm unit in three segments, two units for a gain of about 3
XRCOMA    pre_common  rcom_1      AGND rppd w=1u l=9u b=0 $ 7 kohm in three segments, lifts the output level
XRCOMB    rcom_1      rcom_2      AGND rppd w=1u l=9u b=0 $ 7 kohm in three segments, lifts the output level
XRCOMC    rcom_2      AGND        AGND rppd w=1u l=9u b=0 $ 7 kohm in three segments, lifts the output level

* ---- hysteresis latch -------------------------------------------------------------
* The latch stage runs at twice the currents and widths of its first cut, which
* holds its delay against the wiring that the drawn latch nodes carry.
XMPLFB1   latch_fb   pre_fb     latch_tail latch_tail sg13_hv_pmos w=4u    l=0.5u $ 8u a side, low gm widens the latch window
XMPLFB2   latch_fb   pre_fb     latch_tail latch_tail sg13_hv_pmos w=4u    l=0.5u $ 8u a side, low gm widens the latch window
XMPLREF1  latch_ref  pre_ref    latch_tail latch_tail sg13_hv_pmos w=4u    l=0.5u $ 8u a side, low gm widens the latch window
XMPLREF2  latch_ref  pre_ref    latch_tail latch_tail sg13_hv_pmos w=4u    l=0.5u $ 8u a side, low gm widens the latch window
XMNLDFB   latch_fb   latch_fb   AGND       AGND       sg13_hv_nmos w=2u    l=1u   $ diode, loop gain of the cross pair above one
XMNLDREF  latch_ref  latch_ref  AGND       AGND       sg13_hv_nmos w=2u    l=1u   $ diode, loop gain of the cross pair above one

* The compact latch row left its nodes at 8 to 10 fF of wiring, and transients of the whole
* converter then stopped on their timestep at latch flips again, as they had at 5 fF. Gate
* capacitors bring each node back near the 20 fF that ran clean.
XMNCLFB   AGND       latch_fb   AGND       AGND       sg13_hv_nmos w=2u    l=1.5u $ about 14 fF above threshold
XMNCLREF  AGND       latch_ref  AGND       AGND       sg13_hv_nmos w=2u    l=1.5u $ about 14 fF above threshold

* The cross pair runs from its own tail instead of sitting beside the diodes,
* so the latch has no dead band before it regenerates and flips within a few
* nanoseconds of its threshold.
XMNLXFB1  latch_fb   latch_ref  cross_tail AGND       sg13_hv_nmos w=2.2u  l=0.5u $ 4.4u a side, a ratio to the diode that centres the window
XMNLXFB2  latch_fb   latch_ref  cross_tail AGND       sg13_hv_nmos w=2.2u  l=0.5u $ 4.4u a side, a ratio to the diode that centres the window
XMNLXREF1 latch_ref  latch_fb   cross_tail AGND       sg13_hv_nmos w=2.2u  l=0.5u $ 4.4u a side, a ratio to the diode that centres the window
XMNLXREF2 latch_ref  latch_fb   cross_tail AGND       sg13_hv_nmos w=2.2u  l=0.5u $ 4.4u a side, a ratio to the diode that centres the window

* ---- output conversion ---------------------------------------------------------
XMNOFB    mirror     latch_fb   AGND       AGND       sg13_hv_nmos w=1.5u  l=1u   $ 0.75 of the latch diode
XMNOREF   detect     latch_ref  AGND       AGND       sg13_hv_nmos w=1.5u  l=1u   $ 0.75 of the latch diode
XMPMD     mirror     mirror     VDDA       VDDA       sg13_hv_pmos w=2u    l=0.5u $ follows the latch current
XMPMO     detect     mirror     VDDA       VDDA       sg13_hv_pmos w=2u    l=0.5u $ follows the latch current
* Parking detect high makes the comparator wake with CMP low. Parked low, it woke with CMP
* high before its bias was up, and that first GP pulse armed the low side into a pre-charged
* output.
XMPHOLD   detect     en_buf     VDDA       VDDA       sg13_hv_pmos w=1u    l=0.5u $ parks detect high while disabled

* ---- enable and output ---------------------------------------------------------
* EN is read with a threshold near 0.9 V, as in the bias, so that an EN which sags with the supply
* in a brown-out does not half-disable the tails and park the output.
XMPENB    enb        EN         VDDA       VDDA       sg13_hv_pmos w=1u    l=2u   $ weak, trips near 0.9 V
XMNENB    enb        EN         AGND       AGND       sg13_hv_nmos w=2u    l=0.6u $ strong, trips near 0.9 V
XMPENBUF  en_buf     enb        VDDA       VDDA       sg13_hv_pmos w=2u    l=0.5u $ static enable, small
XMNENBUF  en_buf     enb        AGND       AGND       sg13_hv_nmos w=1u    l=0.6u $ static enable, small
XMPNOR1   nor_mid    enb        VDDA       VDDA       sg13_hv_pmos w=3u    l=0.5u $ series pair, light load on detect
XMPNOR2   nor_out    detect     nor_mid    VDDA       sg13_hv_pmos w=3u    l=0.5u $ series pair, light load on detect
XMNNOR1   nor_out    enb        AGND       AGND       sg13_hv_nmos w=0.75u l=0.6u $ holds CMP low while disabled
XMNNOR2   nor_out    detect     AGND       AGND       sg13_hv_nmos w=0.75u l=0.6u $ light load on detect
XMPINV1   inverted   nor_out    VDDA       VDDA       sg13_hv_pmos w=3u    l=0.5u $ fan-out about 3
XMNINV1   inverted   nor_out    AGND       AGND       sg13_hv_nmos w=1.5u  l=0.6u $ fan-out about 3
XMPINV2   CMP        inverted   VDDA       VDDA       sg13_hv_pmos w=10u   l=0.5u ng=2 $ drives the non-overlap input and wire
XMNINV2   CMP        inverted   AGND       AGND       sg13_hv_nmos w=5u    l=0.6u ng=2 $ drives the non-overlap input and wire

.ends cb_comparator
