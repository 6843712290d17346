* Estimated column bus: 20 pF and 40 Ohm across the array, columns tapped at the far end

.subckt bus_wire near far
rnear near middle 20
rfar middle far 20
cnear near 0 5p
cmiddle middle 0 10p
cfar far 0 5p
.ends
