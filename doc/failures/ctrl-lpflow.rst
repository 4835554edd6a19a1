Power-gating cells in the control logic
=======================================

The first synthesis of mosdub_ctrl mapped two gates onto sky130_fd_sc_hd lpflow isolation cells, which are meant for power gating. dfflibmap and abc now run with -dont_use *lpflow*.
