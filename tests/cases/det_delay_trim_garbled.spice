* det_delay's trim bank with bit 3's multiplier left off
xc0 trim_node trim0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1 m=1
xc1 trim_node trim1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2
xc2 trim_node trim2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xc3 trim_node trim3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4 trim_node trim4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=14 m=14
