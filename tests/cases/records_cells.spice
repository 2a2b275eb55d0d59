* The cells of a small bench
* lepca_core, extracted by Magic, cut down to the lines the records change
.subckt lepca_core vdd vss bl vref vo vfb rst ibias vbp vbpc
X0 vdd vbp xota_tail vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=2
X25 xota_comp vo sky130_fd_pr__cap_mim_m3_1 l=12.5 w=29.6
X28 bl vfb sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85
X30 xota_tail bl xota_foldl xota_tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X333 xota_comp vo sky130_fd_pr__cap_mim_m3_1 l=12.5 w=29.6
X98 xota_ccs vo sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 bl vfb 1.1f
.ends

.subckt lepca_cds vdd vss vo vref shr shs rd pre selr sels sfg
xcap_r top_r bottom_r sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xcap_s vo bottom_s sky130_fd_pr__cap_mim_m3_1 w=29.6 l=14.8
.ends lepca_cds
