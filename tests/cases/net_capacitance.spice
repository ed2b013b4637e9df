* small extraction for the net capacitance table
.subckt juradm_cmp INP INN Q QB VBP VBN VDD VSS
X0 left a3p tail VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.75u l=0.13u
X1 right a3n tail VSS sg13_lv_nmos ad=0.5p pd=3u
+ as=0.5p ps=3u w=1.75u l=0.13u
Cw0 left VSS 1.5e-15
Cw1 left right 0.25f
Cw2 right VDD 2e-15
Cw3 a3p VSS 1.2e-15
Cw4 tail VSS 3e-15
.ends juradm_cmp
