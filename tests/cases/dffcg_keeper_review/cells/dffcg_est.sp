* bcr_dffcg_1 schematic with estimated wiring and diffusion
* The capacitors reach the schematic's internal nets by their flattened names (xcell.ckg), which
* ngspice resolves inside the enclosing subcircuit, so the schematic is used unchanged.
.subckt dffcg_est CLK D VGND VNB VPB VPWR Q
xcell CLK D VGND VNB VPB VPWR Q bcr_dffcg_1
xpar CLK D VGND VNB VPB VPWR Q xcell.ckg xcell.ckgb xcell.x xcell.kn xcell.eq xcell.n xcell.nmid xcell.po xcell.xn xcell.d1 xcell.m1 xcell.m2 xcell.s1 xcell.s2 xcell.xmn xcell.xmp xcell.xsn xcell.xsp dffcg_parasitics
.ends dffcg_est
