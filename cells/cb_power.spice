* ----------------------------------------------------------------------------
* cb_power.spice   high-side PMOS and low-side NMOS power switches
* ----------------------------------------------------------------------------

.subckt cb_power VDDP PGND SW GP GN

* switches
* MP leaks 96 pA/um at ff, 125 C and 3.6 V with L = 0.5 um, which is 0.58 uA for 6 mm against a
* 3 uA budget, so the channel stays at the gate-rating minimum. Going wider than 6 mm saves
* less than 0.3 mW at 30 mA (estimate), because the gate charge grows as the conduction loss falls.
*
* Each switch is ten devices (m=10). The model puts a fixed gate resistance on every instance
* (35 ohm NMOS, 15 ohm PMOS) whatever its finger count. With a single instance the inner gates
* lagged by about 0.6 V on the falling SW edge, MP still conducted while MN reverse-conducted,
* and the transient stopped on its timestep.
XMP  SW  GP  VDDP  VDDP  sg13_hv_pmos  w=600u  l=0.5u  ng=60  m=10  $ 6 mm, 1.0 ohm at tt, 10.5 pF gate
XMN  SW  GN  PGND  PGND  sg13_hv_nmos  w=300u  l=0.6u  ng=30  m=10  $ 3 mm, 0.63 ohm at tt, 6.4 pF gate

.ends cb_power
