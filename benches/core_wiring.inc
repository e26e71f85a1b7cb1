* the drawn core's own wiring on INP/INN and GP/GN, lumped to ground, from the merged extraction of the core drawn
* for 30 um switches (build/extracted/fusmir_core.merged.spice: INP 143.6 fF in all, 9.4 fF of it to INN; GP 68 fF)
* use: not part of the IP, in no row; included after benches/fixture.spice in copies of s11.sp and noise.sp by the
* schematic trial of the input node (doc/records/input_sweep.csv), so that a size tried on the schematic reads
* near what the redrawn core will
cxwinp xdut.inp 0 134f
cxwinn xdut.inn 0 134f
cxwdif xdut.inp xdut.inn 9.4f
cxwgp xdut.xcore.gp 0 68f
cxwgn xdut.xcore.gn 0 68f
