gm/ID sweep of one sg13_lv device
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}

* device under test, 10 um wide
vd d 0 {vds_sign}{vds}
vg g 0 0
xdut d g 0 0 sg13_lv_{kind} w=10u l={length}u ng=1

.control
save @n.xdut.nsg13_lv_{kind}[ids] @n.xdut.nsg13_lv_{kind}[gm] @n.xdut.nsg13_lv_{kind}[gds] @n.xdut.nsg13_lv_{kind}[cgg] @n.xdut.nsg13_lv_{kind}[vdss] @n.xdut.nsg13_lv_{kind}[vth]
dc vg 0 {vgs_sign}1.2 {vgs_sign}0.01
wrdata {out} @n.xdut.nsg13_lv_{kind}[ids] @n.xdut.nsg13_lv_{kind}[gm] @n.xdut.nsg13_lv_{kind}[gds] @n.xdut.nsg13_lv_{kind}[cgg] @n.xdut.nsg13_lv_{kind}[vdss] @n.xdut.nsg13_lv_{kind}[vth]
.endc
.end
