* one device of the pair in four segments, with the diffusion sized from W
.subckt half D G S B params: w=1 l={lseg}
.param area={w * 0.285} perimeter={2 * (w + 0.285)}
XM_1 D G S B sky130_fd_pr__nfet_01v8_lvt W={w} L={l} nf=1 AD={area} AS={area} PD={perimeter} PS={perimeter}
XM_2 D G S B sky130_fd_pr__nfet_01v8_lvt W={w} L={l} nf=1 AD={area} AS={area} PD={perimeter} PS={perimeter}
XM_3 D G S B sky130_fd_pr__nfet_01v8_lvt W={w} L={l} nf=1 AD={area} AS={area} PD={perimeter} PS={perimeter}
XM_4 D G S B sky130_fd_pr__nfet_01v8_lvt W={w} L={l} nf=1 AD={area} AS={area} PD={perimeter} PS={perimeter}
.ends
