* isalow write column: WBL and WBLB precharge, stacked NMOS pull-downs

.subckt isalow_write_column WBL WBLB D WR_PH PRE_B VDD VDDA VSS
* precharge, about 0.2 ns into 20 fF of bitline
XPRE_T WBL PRE_B VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPRE_C WBLB PRE_B VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* data complement
XDINV_P DB D VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDINV_N DB D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-downs, wide so the driven bitline stays within about 20 mV of ground against the cell at 0.9 V
XWEN_T WBL WR_PH NT VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAT_T NT DB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWEN_C WBLB WR_PH NC VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAT_C NC D VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends isalow_write_column
