* bcr_einvp_1 at schematic level in both stack orders, W/L in um (the kit models set scale=1u)
* junction areas and perimeters by position in the stack, taken from the extracted cell

* proposed order: enable devices next to the rails
.subckt einvp_new A TE VGND VNB VPB VPWR Z
xnte teb TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.097 ps=0.975
xpte teb TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.2207 ps=1.685
xnen sn TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.22425 pd=1.34 as=0.097 ps=0.975
xna Z A sn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17225 pd=1.83 as=0.22425 ps=1.34
xpen sp teb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.165 pd=1.33 as=0.2207 ps=1.685
xpa Z A sp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.265 pd=2.53 as=0.165 ps=1.33
.ends

* planned order: enable devices next to Z
.subckt einvp_old A TE VGND VNB VPB VPWR Z
xnte teb TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.097 ps=0.975
xpte teb TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.2207 ps=1.685
xna sn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.22425 pd=1.34 as=0.097 ps=0.975
xnen Z TE sn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17225 pd=1.83 as=0.22425 ps=1.34
xpa sp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.165 pd=1.33 as=0.2207 ps=1.685
xpen Z teb sp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.265 pd=2.53 as=0.165 ps=1.33
.ends
