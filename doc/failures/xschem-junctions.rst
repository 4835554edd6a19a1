Junction areas dropped by the LVS netlist format
================================================

Netlisting with xschem's lvs_netlist setting gives a real .subckt line but uses the kit symbols' LVS format, which leaves out as, ad, ps and pd, so every MOSFET had zero junction area. The Makefile netlists with top_is_subckt instead, which keeps the full format.
