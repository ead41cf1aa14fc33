* ----------------------------------------------------------------------------
* cb_comparator.spice   hysteretic comparator with soft-start input
* ----------------------------------------------------------------------------

.subckt cb_comparator VDDA AGND EN FB REF SS IBCMP CMP

* ---- bias mirror -------------------------------------------------------------
XMPBIAS   IBCMP     IBCMP     VDDA      VDDA      sg13_hv_pmos w=4u  l=2u  $ 10 uA diode, mirror unit
XMPTAIL1  tail      IBCMP     VDDA      VDDA      sg13_hv_pmos w=4u  l=2u  $ tail, two units for 20 uA
XMPTAIL2  tail      IBCMP     VDDA      VDDA      sg13_hv_pmos w=4u  l=2u  $ tail, two units for 20 uA
XMPSRC1   stage2    IBCMP     VDDA      VDDA      sg13_hv_pmos w=4u  l=2u  $ second stage, two units for 20 uA
XMPSRC2   stage2    IBCMP     VDDA      VDDA      sg13_hv_pmos w=4u  l=2u  $ second stage, two units for 20 uA

* The bias block sinks nothing while EN is low, so the mirror gate is pulled
* to VDDA to keep the tail and second stage firmly off.
XMPOFF    IBCMP     EN        VDDA      VDDA      sg13_hv_pmos w=1u  l=0.5u $ switch only

* ---- input stage --------------------------------------------------------------
XMPFB1    load_fb   FB        tail      tail      sg13_hv_pmos w=40u l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPFB2    load_fb   FB        tail      tail      sg13_hv_pmos w=40u l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPREF1   load_ref  REF       tail      tail      sg13_hv_pmos w=40u l=1u ng=4 $ 80 um2 a side for offset, moderate inversion
XMPREF2   load_ref  REF       tail      tail      sg13_hv_pmos w=40u l=1u ng=4 $ 80 um2 a side for offset, moderate inversion

* soft-start clamp and its dummy
XMPSS1    load_ref  SS        tail      tail      sg13_hv_pmos w=40u l=1u ng=4 $ matches the REF input
XMPSS2    load_ref  SS        tail      tail      sg13_hv_pmos w=40u l=1u ng=4 $ matches the REF input
XMPDUM1   load_fb   VDDA      tail      tail      sg13_hv_pmos w=40u l=1u ng=4 $ balances the SS drain load
XMPDUM2   load_fb   VDDA      tail      tail      sg13_hv_pmos w=40u l=1u ng=4 $ balances the SS drain load

* ---- positive-feedback load ------------------------------------------------------
XMNDFB1   load_fb   load_fb   AGND      AGND      sg13_hv_nmos w=10u  l=5u  $ diode, 100 um2 a side, strong inversion for offset
XMNDFB2   load_fb   load_fb   AGND      AGND      sg13_hv_nmos w=10u  l=5u  $ diode, 100 um2 a side, strong inversion for offset
XMNDREF1  load_ref  load_ref  AGND      AGND      sg13_hv_nmos w=10u  l=5u  $ diode, 100 um2 a side, strong inversion for offset
XMNDREF2  load_ref  load_ref  AGND      AGND      sg13_hv_nmos w=10u  l=5u  $ diode, 100 um2 a side, strong inversion for offset
XMNXFB1   load_fb   load_ref  AGND      AGND      sg13_hv_nmos w=13.2u l=5u  $ cross, 1.32 times the diode sets the window
XMNXFB2   load_fb   load_ref  AGND      AGND      sg13_hv_nmos w=13.2u l=5u  $ cross, 1.32 times the diode sets the window
XMNXREF1  load_ref  load_fb   AGND      AGND      sg13_hv_nmos w=13.2u l=5u  $ cross, 1.32 times the diode sets the window
XMNXREF2  load_ref  load_fb   AGND      AGND      sg13_hv_nmos w=13.2u l=5u  $ cross, 1.32 times the diode sets the window

* ---- second stage -------------------------------------------------------------
XMNGAIN   stage2    load_fb   AGND      AGND      sg13_hv_nmos w=15u l=0.6u $ trips near the crossing of the load nodes
XMNHOLD   stage2    enb       AGND      AGND      sg13_hv_nmos w=1u  l=0.6u $ parks stage2 low while disabled

* ---- enable and output ---------------------------------------------------------
XMPENB    enb       EN        VDDA      VDDA      sg13_hv_pmos w=2u  l=0.5u $ static enable, small
XMNENB    enb       EN        AGND      AGND      sg13_hv_nmos w=1u  l=0.6u $ static enable, small
XMPNOR1   nor_mid   enb       VDDA      VDDA      sg13_hv_pmos w=8u  l=0.5u $ series pair, wide for the rising edge
XMPNOR2   CMP       stage2    nor_mid   VDDA      sg13_hv_pmos w=8u  l=0.5u $ series pair, wide for the rising edge
XMNNOR1   CMP       enb       AGND      AGND      sg13_hv_nmos w=2u  l=0.6u $ holds CMP low while disabled
XMNNOR2   CMP       stage2    AGND      AGND      sg13_hv_nmos w=2u  l=0.6u $ falling edge into the next inverter

* ---- wire loads -------------------------------------------------------------------
XCWTAIL   tail      AGND      cparasitic c=20f
XCWFB     load_fb   AGND      cparasitic c=20f
XCWREF    load_ref  AGND      cparasitic c=20f
XCWST2    stage2    AGND      cparasitic c=10f
XCWCMP    CMP       AGND      cparasitic c=20f

.ends cb_comparator
