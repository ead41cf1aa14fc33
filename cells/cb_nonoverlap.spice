* ----------------------------------------------------------------------------
* cb_nonoverlap.spice   break-before-make switch drivers with dead time
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- gates
* Wide devices are split into fingers of about 10 um so that the model's junction areas match
* a drawn device.

.subckt cb_nonoverlap_inverter in out vdd vss wn=2u wp=4u lengthn=0.6u lengthp=0.5u
XMN  out  in  vss  vss  sg13_hv_nmos  w={wn}  l={lengthn}  ng={max(1, floor(wn/10u + 0.5))}
XMP  out  in  vdd  vdd  sg13_hv_pmos  w={wp}  l={lengthp}  ng={max(1, floor(wp/10u + 0.5))}
.ends cb_nonoverlap_inverter

.subckt cb_nonoverlap_nand2 a b out vdd vss wn=4u wp=4u
XMNA  out     a  middle  vss  sg13_hv_nmos  w={wn}  l=0.6u
XMNB  middle  b  vss     vss  sg13_hv_nmos  w={wn}  l=0.6u
XMPA  out     a  vdd     vdd  sg13_hv_pmos  w={wp}  l=0.5u
XMPB  out     b  vdd     vdd  sg13_hv_pmos  w={wp}  l=0.5u
.ends cb_nonoverlap_nand2

.subckt cb_nonoverlap_nand3 a b c out vdd vss wn=6u wp=4u
XMNA  out    a  upper  vss  sg13_hv_nmos  w={wn}  l=0.6u
XMNB  upper  b  lower  vss  sg13_hv_nmos  w={wn}  l=0.6u
XMNC  lower  c  vss    vss  sg13_hv_nmos  w={wn}  l=0.6u
XMPA  out    a  vdd    vdd  sg13_hv_pmos  w={wp}  l=0.5u
XMPB  out    b  vdd    vdd  sg13_hv_pmos  w={wp}  l=0.5u
XMPC  out    c  vdd    vdd  sg13_hv_pmos  w={wp}  l=0.5u
.ends cb_nonoverlap_nand3

* ---------------------------------------------------------------- driver
.subckt cb_nonoverlap VDDP PGND EN BIASOK CMP GP GN

* enable
XENABLEN  EN        BIASOK  enable_n  VDDP  PGND  cb_nonoverlap_nand2     wn=2u  wp=2u  $ logic load only
XENABLE   enable_n  enable  VDDP      PGND  cb_nonoverlap_inverter  wn=2u  wp=4u        $ logic load only

* comparator input
XCMPN  CMP    cmp_n       VDDP  PGND  cb_nonoverlap_inverter  wn=2u  wp=4u  $ logic load only
XCMPB  cmp_n  cmp_buffer  VDDP  PGND  cb_nonoverlap_inverter  wn=2u  wp=4u  $ logic load only

* low-side enable latch
XLATCHSET    GP      lowside_enable_n  lowside_enable    VDDP  PGND  cb_nonoverlap_nand2  wn=2u  wp=2u  $ logic load only
XLATCHCLEAR  enable  lowside_enable    lowside_enable_n  VDDP  PGND  cb_nonoverlap_nand2  wn=2u  wp=2u  $ logic load only

* ---------------------------------------------------------------- high side
XSENSEN  GN      gn_low  VDDP  PGND  cb_nonoverlap_inverter  wn=2u  wp=2u  lengthp=2u  $ trips at 1.0 V, the weak PMOS sets the delay
* delay capacitors, MOS gates for less area than a cap_cmim
XDELAYN  PGND  gn_low  PGND  PGND  sg13_hv_nmos  w=5u  l=4u                            $ about 90 fF above threshold, about 2 ns with the weak PMOS

XHIGHNAND  cmp_buffer  gn_low  enable  high_nand  VDDP  PGND  cb_nonoverlap_nand3  wn=6u  wp=4u  $ drives the first taper stage
XHIGH1     high_nand   high1   VDDP    PGND  cb_nonoverlap_inverter  wn=6u    wp=12u            $ taper of about 4
XHIGH2     high1       high2   VDDP    PGND  cb_nonoverlap_inverter  wn=24u   wp=48u            $ taper of about 4
XHIGH3     high2       high3   VDDP    PGND  cb_nonoverlap_inverter  wn=90u   wp=180u           $ taper of about 4
XHIGH4     high3       GP      VDDP    PGND  cb_nonoverlap_inverter  wn=360u  wp=720u           $ 2 pF into the 11 pF MP gate

* ---------------------------------------------------------------- low side
XSENSEP   GP      gp_low   VDDP  PGND  cb_nonoverlap_inverter  wn=1u  wp=16u  lengthn=2u  $ trips at VDDP - 1.0 V, the weak NMOS sets the delay
XDELAYP  PGND  gp_low  PGND  PGND  sg13_hv_nmos  w=6.5u  l=4u                           $ about 120 fF from VDDP down, about 2 ns with the weak NMOS
XSENSEPB  gp_low  gp_high  VDDP  PGND  cb_nonoverlap_inverter  wn=2u  wp=4u              $ logic load only

XLOWNAND  cmp_n     gp_high  lowside_enable  low_nand  VDDP  PGND  cb_nonoverlap_nand3  wn=6u  wp=4u  $ drives the first taper stage
XLOW1     low_nand  low1     VDDP  PGND  cb_nonoverlap_inverter  wn=8u    wp=16u                     $ taper of about 5
XLOW2     low1      low2     VDDP  PGND  cb_nonoverlap_inverter  wn=40u   wp=80u                     $ taper of about 5
XLOW3     low2      GN       VDDP  PGND  cb_nonoverlap_inverter  wn=200u  wp=400u                    $ 1.1 pF into the 7 pF MN gate

.ends cb_nonoverlap
