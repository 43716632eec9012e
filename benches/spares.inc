* spare precharge device of each port, swept for |Vtp| at this corner
* The spares have a supply of their own and stay off in the transient, so no bench current takes them in.
VSPARE_SOURCE SPARE_SOURCE 0 {vdd}
VSPARE_GATE SPARE_SOURCE SPARE_GATE 0
* read precharge size, as in isalow_read_column
XSPARE_READ SPARE_READ_DRAIN SPARE_GATE SPARE_SOURCE SPARE_SOURCE sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p
+ ad=0.204p ps=1.88u pd=1.88u
VSPARE_READ SPARE_READ_DRAIN 0 0
* write precharge size, as in isalow_write_column
XSPARE_WRITE SPARE_WRITE_DRAIN SPARE_GATE SPARE_SOURCE SPARE_SOURCE sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p
+ ad=0.17p ps=1.68u pd=1.68u
VSPARE_WRITE SPARE_WRITE_DRAIN 0 0
* The post takes |Vtp| from this sweep. A .meas would print it here, but in batch mode it makes ngspice run
* every analysis, the transient too, a second time. Each point solves the whole macro, so the sweep covers only
* the range where |Vtp| lies at every corner, in 5 mV steps.
.dc VSPARE_GATE 0.1 0.8 5m
