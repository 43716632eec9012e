* isalow wire section: one drawn length of one metal layer, as a pi section

.subckt isalow_wire A B VSS length=10 width=0.3 sheet=0.088 cap_per_um=0.274
* length and width in um, sheet in ohm a square, cap_per_um in fF
R1 A B {sheet*length/width} tc1=3.53e-3
XCA A VSS cparasitic c={cap_per_um*length*0.5e-15}
XCB B VSS cparasitic c={cap_per_um*length*0.5e-15}
.ends isalow_wire
