* The cells of bench comp
* sky130_fd_sc_hd__buf_2
* comp
