* ----------------------------------------------------------------------------
* bias_nodeset.inc   operating point of the bias, as a loop runs
* ----------------------------------------------------------------------------

* The beta multiplier also has a state with no current, so its nodes are
* steered to the running point. Values are those of the typical corner. The names
* are the extracted core's, where a net inside a block is BLOCK_NET.
.nodeset v(xdut.xcore.xbias_pbias)=2.37          v(xdut.xcore.xbias_nbias)=0.81
.nodeset v(xdut.xcore.xbias_degeneration)=0.11   v(xdut.xcore.xbias_sense)=3.18
.nodeset v(xdut.xcore.xbias_softstart_bias)=2.55 v(xdut.xcore.xbias_supply_ok)={vdd}
.nodeset v(xdut.biasok)={vdd}
