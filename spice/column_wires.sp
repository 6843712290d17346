* Estimated wiring and MIM bottom-plate loads of one column, hung on its ports at the level above

.subckt column_wires x rsel pix cmp
cx x 0 5f                                   $ summing node: top-plate straps and preamp gate wiring
crsel rsel 0 30f                            $ C_R bottom plate (about 4 fF) and the mux wiring
cpix pix 0 6f                               $ C_P bottom plate
ccmp cmp 0 5f                               $ output wire to the control block
.ends
