* xtrtol keeps the truncation tolerance that d_cosim would otherwise cut to 1. The tight vntol
* keeps the filtered tail gate from creeping, a Newton error into a node whose only DC path is
* 2.3 Mohm: on the DCO alone at ff_cold it crept 27 mV/us at reltol 1e-4, 1.6 at 1e-5 and 0.5 at
* 1e-4 with vntol 1e-11, the last in a quarter of 1e-5's CPU (doc/blocks/dco_bias.rst)
.options method=trap klu xtrtol=7 reltol=1e-4 vntol=1e-11

* supplies, one ammeter a domain
vsupply vsupply 0 {vdd}
vi_dco vsupply vdd_dco 0
vi_div vsupply vdd_div 0
vi_clk vsupply vdd_clk 0
vi_ref vsupply vdd_ref 0
vi_reg vsupply vdd_reg 0
