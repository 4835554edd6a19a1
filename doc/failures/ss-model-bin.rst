Long NMOS stopping ngspice at ss
================================

An nfet_01v8 of 0.42 um by 20 um falls in a model bin whose Pclm is negative at the ss corner, and ngspice stops with 'Pclm is not positive'. The drivers avoid that size.
