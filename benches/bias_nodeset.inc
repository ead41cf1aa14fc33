* ----------------------------------------------------------------------------
* bias_nodeset.inc   operating point of the bias, as a loop runs
* ----------------------------------------------------------------------------

* The beta multiplier also has a state with no current, so its nodes are
* steered to the running point. Values are those of the typical corner.
.nodeset v(xdut.xcore.xbias.pbias)=2.37          v(xdut.xcore.xbias.nbias)=0.81
.nodeset v(xdut.xcore.xbias.degeneration)=0.11   v(xdut.xcore.xbias.sense)=3.18
.nodeset v(xdut.xcore.xbias.softstart_bias)=2.55 v(xdut.xcore.xbias.supply_ok)={vdd}
.nodeset v(xdut.biasok)={vdd}
