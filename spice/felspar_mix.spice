* felspar-mix top level

* Pins of the IP; one supply for every block
.subckt felspar_mix vdd vss rfp rfn lop lon clk en tmode tip tin ifp ifn smp
xrails vdd vdd vdd vdd vdd vss rfp rfn lop lon clk en tmode tip tin ifp ifn smp felspar_mix_rails
.ends

* The same circuit with each block group on its own supply, for current budgets
.subckt felspar_mix_rails vdda vddgm vddlo vddph vddd vss rfp rfn lop lon clk en tmode tip tin ifp ifn smp

* bias and transconductor
xbias vdda vss en vbp vcasp vcasn vcm vbb vba vha cmgen
xgm vddgm vss en gm_off rfp rfn gmp gmn vha vcasp vcasn vbb vba gm

* sampling core and output buffer
xcore vdda vss gmp gmn vcm lo1n lo1p lo2n lo2p s1n s1p s2n s2p r1n r1p r2n r2p z1n z1p z2n z2p tswn tswp tip tin bp bn core
xbuf vdda vss en vbp bp bn ifp ifn sfbuf

* LO and clock
xlo vddlo vss lop lon en lo_hold lo1n lo1p lo2n lo2p lodrv
xclk vddd vss clk en ck ckd clkin

* sequencer and phase drivers
xseq vddd vss ck ckd en tmode s1 s2 r1 r2 z1 z2 smpi lo_hold gm_off tsw phase_seq
xph vddph vss s1 s2 r1 r2 z1 z2 tsw smpi s1n s1p s2n s2p r1n r1p r2n r2p z1n z1p z2n z2p tswn tswp smp phdrv
.ends
