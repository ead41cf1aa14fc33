* ----------------------------------------------------------------------------
* cb_bias.spice   beta-multiplier bias with start-up
* ----------------------------------------------------------------------------

.subckt cb_bias VDDA AGND EN IBCMP IBSS BIASOK

* ------------------------------------------------------------ enable
* EN is read with a threshold near 0.9 V and buffered, because in a brown-out EN can sag with the
* supply ahead of VDDA. Read at half of VDDA, EN turned the shutdown clamps half on, the loop
* fell to its zero state and sense stayed stranded high, so BIASOK never fell.
XMNEN   en_n           EN             AGND     AGND     sg13_hv_nmos w=2u  l=0.6u        $ strong, trips near 0.9 V
XMPEN   en_n           EN             VDDA     VDDA     sg13_hv_pmos w=1u  l=2u          $ weak, trips near 0.9 V
XMNENB  en_buf         en_n           AGND     AGND     sg13_hv_nmos w=1u  l=0.6u        $ logic, 3.3 V gate length
XMPENB  en_buf         en_n           VDDA     VDDA     sg13_hv_pmos w=2u  l=0.5u        $ logic, 3.3 V gate length

* ------------------------------------------------------------ beta multiplier
XMN1    nbias          nbias          AGND     AGND     sg13_hv_nmos w=8u  l=4u  ng=2    $ 32 um2 unit, W/L 2 in moderate inversion at 5 uA
XMN2A   pbias          nbias          degeneration AGND sg13_hv_nmos w=8u  l=4u  ng=2    $ K = 4, unit of XMN1
XMN2B   pbias          nbias          degeneration AGND sg13_hv_nmos w=8u  l=4u  ng=2    $ K = 4, unit of XMN1
XMN2C   pbias          nbias          degeneration AGND sg13_hv_nmos w=8u  l=4u  ng=2    $ K = 4, unit of XMN1
XMN2D   pbias          nbias          degeneration AGND sg13_hv_nmos w=8u  l=4u  ng=2    $ K = 4, unit of XMN1
XR1A    degeneration   AGND           AGND     rppd w=1u l=355u b=0                      $ 92 kohm unit, four in parallel set 5 uA
XR1B    degeneration   AGND           AGND     rppd w=1u l=355u b=0                      $ 92 kohm unit, four in parallel set 5 uA
XR1C    degeneration   AGND           AGND     rppd w=1u l=355u b=0                      $ 92 kohm unit, four in parallel set 5 uA
XR1D    degeneration   AGND           AGND     rppd w=1u l=355u b=0                      $ 92 kohm unit, four in parallel set 5 uA
XMP3    pbias          pbias          VDDA     VDDA     sg13_hv_pmos w=16u l=4u  ng=4    $ 64 um2, the ratioed copies follow by width
XMP4    nbias          pbias          VDDA     VDDA     sg13_hv_pmos w=16u l=4u  ng=4    $ matches XMP3

* ------------------------------------------------------------ shutdown clamps
XMPOFF1 pbias          en_buf         VDDA     VDDA     sg13_hv_pmos w=1u  l=0.5u        $ switch
XMNOFF1 nbias          en_n           AGND     AGND     sg13_hv_nmos w=1u  l=0.6u        $ switch

* ------------------------------------------------------------ start-up leg
* The kick is held high from enable until the sense node reports half the
* final current, so the leg carries nothing once the loop runs.
XMPK1   kick_stack     en_n           VDDA     VDDA     sg13_hv_pmos w=1u  l=0.5u        $ logic, 3.3 V gate length
XMPK2   kick           sense          kick_stack VDDA   sg13_hv_pmos w=1u  l=0.5u        $ logic, 3.3 V gate length
XMNK1   kick           en_n           AGND     AGND     sg13_hv_nmos w=1u  l=0.6u        $ logic, 3.3 V gate length
XMNK2   kick           sense          AGND     AGND     sg13_hv_nmos w=1u  l=0.6u        $ logic, 3.3 V gate length
XMNST   pbias          kick           nbias    AGND     sg13_hv_nmos w=1u  l=10u         $ long, keeps the kick overshoot under 40 uA

* ------------------------------------------------------------ running detector
* XMNDET and XRDET copy a quarter of the XMN2 branch. XMPDET sources 1.25 times
* a quarter of the loop current, so sense rises only once the loop is past about
* half its final current.
XMPDET  sense          pbias          VDDA     VDDA     sg13_hv_pmos w=5u  l=4u          $ 5/16 of XMP3
XMNDET  sense          nbias          sense_source AGND sg13_hv_nmos w=8u  l=4u  ng=2    $ unit of XMN2
XRDET   sense_source   AGND           AGND     rppd w=1u l=355u b=0                      $ unit of XR1
XMNOFF2 sense          en_n           AGND     AGND     sg13_hv_nmos w=1u  l=0.6u        $ switch

* ------------------------------------------------------------ supply monitor
* The bias still runs at 1.2 V, so BIASOK also waits for a third of VDDA to
* turn XMNLOW on against a sixteenth of the loop current (1.9 V on VDDA).
XMPDIV1 divider_top    divider_top    VDDA     VDDA     sg13_hv_pmos w=1u  l=20u         $ own well, 0.14 uA at 3.3 V
XMPDIV2 tap            tap            divider_top divider_top sg13_hv_pmos w=1u l=20u    $ own well, matches XMPDIV1
XMPDIV3 divider_bottom divider_bottom tap      tap      sg13_hv_pmos w=1u  l=20u         $ own well, matches XMPDIV1
XMNDIV  divider_bottom en_buf         AGND     AGND     sg13_hv_nmos w=1u  l=0.6u        $ switch
* The diode stack carries 0.14 uA and goes subthreshold as VDDA falls, so on a 1 us supply
* step the wiring on tap held it up and BIASOK never fell. Gate capacitors of 1:2 make tap follow
* a third of a fast step.
XMPCUP  VDDA           tap            VDDA     VDDA     sg13_hv_pmos w=5u  l=4u          $ about 100 fF, tap to VDDA
XMNCDN  AGND           tap            AGND     AGND     sg13_hv_nmos w=6u  l=6u          $ about 200 fF, tap to AGND with its wiring
XMPLOW  low_supply     pbias          VDDA     VDDA     sg13_hv_pmos w=1u  l=4u          $ 1/16 of XMP3, 0.31 uA
XMNLOW  low_supply     tap            AGND     AGND     sg13_hv_nmos w=2u  l=2u          $ W/L 1 sets the trip point
XMPSOK  supply_ok      low_supply     VDDA     VDDA     sg13_hv_pmos w=2u  l=0.5u        $ logic, 3.3 V gate length
XMNSOK  supply_ok      low_supply     AGND     AGND     sg13_hv_nmos w=1u  l=0.6u        $ logic, 3.3 V gate length

* ------------------------------------------------------------ BIASOK
XMPOK1  biasok_n       en_buf         VDDA     VDDA     sg13_hv_pmos w=2u  l=0.5u        $ logic, 3.3 V gate length
XMPOK2  biasok_n       sense          VDDA     VDDA     sg13_hv_pmos w=2u  l=0.5u        $ logic, 3.3 V gate length
XMPOK3  biasok_n       supply_ok      VDDA     VDDA     sg13_hv_pmos w=2u  l=0.5u        $ logic, 3.3 V gate length
XMNOK1  biasok_n       en_buf         nand_mid1 AGND    sg13_hv_nmos w=3u  l=0.6u        $ three in series
XMNOK2  nand_mid1      sense          nand_mid2 AGND    sg13_hv_nmos w=3u  l=0.6u        $ three in series
XMNOK3  nand_mid2      supply_ok      AGND     AGND     sg13_hv_nmos w=3u  l=0.6u        $ three in series
XMPOK4  BIASOK         biasok_n       VDDA     VDDA     sg13_hv_pmos w=4u  l=0.5u        $ drives soft-start and non-overlap gates
XMNOK4  BIASOK         biasok_n       AGND     AGND     sg13_hv_nmos w=2u  l=0.6u        $ drives soft-start and non-overlap gates

* ------------------------------------------------------------ comparator current
XMNCA   IBCMP          nbias          AGND     AGND     sg13_hv_nmos w=8u  l=4u  ng=2    $ unit of XMN1, two sink 10 uA
XMNCB   IBCMP          nbias          AGND     AGND     sg13_hv_nmos w=8u  l=4u  ng=2    $ unit of XMN1, two sink 10 uA

* ------------------------------------------------------------ soft-start current
XMNSS   softstart_bias nbias          AGND     AGND     sg13_hv_nmos w=1u  l=4u          $ 1/8 of XMN1, 0.63 uA
XMPSSD  softstart_bias softstart_bias VDDA     VDDA     sg13_hv_pmos w=24u l=8u  ng=4    $ 192 um2 for 7 % matching
XMPSS   IBSS           softstart_bias VDDA     VDDA     sg13_hv_pmos w=2u  l=8u          $ 1/12 of XMPSSD, 52 nA
XMPOFF2 softstart_bias en_buf         VDDA     VDDA     sg13_hv_pmos w=1u  l=0.5u        $ switch

.ends cb_bias
