* ----------------------------------------------------------------------------
* cb_divider.spice   feedback divider with ripple injection
* ----------------------------------------------------------------------------

.subckt cb_divider VOUT SW FB AGND

* ---- divider, 8 + 8 interleaved rhigh units ----------------------------------------
* Top (VOUT to FB) and bottom (FB to AGND) units alternate in the order drawn,
* with a grounded dummy at each end. Each unit is drawn as two 52.9 um segments.
XRDUM1    AGND      AGND      AGND      rhigh w=2u l=105.8u b=0 $ end dummy
XRTOP1    VOUT      top1      AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRBOT1    FB        bottom1   AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRTOP2    top1      top2      AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRBOT2    bottom1   bottom2   AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRTOP3    top2      top3      AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRBOT3    bottom2   bottom3   AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRTOP4    top3      top4      AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRBOT4    bottom3   bottom4   AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRTOP5    top4      top5      AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRBOT5    bottom4   bottom5   AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRTOP6    top5      top6      AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRBOT6    bottom5   bottom6   AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRTOP7    top6      top7      AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRBOT7    bottom6   bottom7   AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRTOP8    top7      FB        AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRBOT8    bottom7   AGND      AGND      rhigh w=2u l=105.8u b=0 $ 75 kohm unit, 8 a leg for 0.26 % ratio
XRDUM2    AGND      AGND      AGND      rhigh w=2u l=105.8u b=0 $ end dummy

* ---- ripple injection ---------------------------------------------------------------
* Each Rr unit is drawn as five 50.6 um segments.
XRR1      SW        ramp1     AGND      rppd  w=1u l=253u   b=0 $ 65 kohm unit, 325 kohm for tau 6.5 us
XRR2      ramp1     ramp2     AGND      rppd  w=1u l=253u   b=0 $ 65 kohm unit, 325 kohm for tau 6.5 us
XRR3      ramp2     ramp3     AGND      rppd  w=1u l=253u   b=0 $ 65 kohm unit, 325 kohm for tau 6.5 us
XRR4      ramp3     ramp4     AGND      rppd  w=1u l=253u   b=0 $ 65 kohm unit, 325 kohm for tau 6.5 us
XRR5      ramp4     a         AGND      rppd  w=1u l=253u   b=0 $ 65 kohm unit, 325 kohm for tau 6.5 us

* The bottom plates sit on VOUT and on node a, so their substrate capacitance
* never loads FB.
XCR1      a         VOUT      cap_cmim w=58u   l=58u   $ 5 pF unit, Cr 20 pF
XCR2      a         VOUT      cap_cmim w=58u   l=58u   $ 5 pF unit, Cr 20 pF
XCR3      a         VOUT      cap_cmim w=58u   l=58u   $ 5 pF unit, Cr 20 pF
XCR4      a         VOUT      cap_cmim w=58u   l=58u   $ 5 pF unit, Cr 20 pF
XCC1      FB        a         cap_cmim w=51.6u l=51.6u $ 4 pF unit, Cc 8 pF for tau_c 2.4 us
XCC2      FB        a         cap_cmim w=51.6u l=51.6u $ 4 pF unit, Cc 8 pF for tau_c 2.4 us

.ends cb_divider
