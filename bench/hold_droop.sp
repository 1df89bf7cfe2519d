hold droop of a sampled top plate with the input moved to the other rail

* supplies
vddl vddl 0 {vddl}
vss vss 0 0

* inputs: a and c step to the other rail after the hold, b and d stay as partners
vina ina_src 0 pwl(0 10m 25u 10m 25.1u {vdd})
rina ina_src ina 1k
vinb inb_src 0 10m
rinb inb_src inb 1k
vinc inc_src 0 pwl(0 {vdd} 25u {vdd} 25.1u 10m)
rinc inc_src inc 1k
vind ind_src 0 {vdd}
rind ind_src ind 1k

* sample phase ends at 20 us
vsample sample_src 0 pwl(0 {vddl} 20u {vddl} 20.001u 0)
xbs sample sample_src vddl vss sg13g2_buf_1
cws sample vss 5f $ wire estimate

* switches
xsa ina topa sample vss sample_switch
xsb inb topb sample vss sample_switch
xsc inc topc sample vss sample_switch
xsd ind topd sample vss sample_switch

* comparator input as a small fixed load, well below the real one, so the droop reads high
cca topa vss 15f
ccb topb vss 15f
ccc topc vss 15f
ccd topd vss 15f

* arrays, bottom plates held at vss
xca topa vss vss vss vss vss vss vss vss vss vss cdac
xcb topb vss vss vss vss vss vss vss vss vss vss cdac
xcc topc vss vss vss vss vss vss vss vss vss vss cdac
xcd topd vss vss vss vss vss vss vss vss vss vss cdac

.control
save v(topa) v(topb) v(topc) v(topd) v(ina) v(inc)
tran 50n 160u
wrdata hold_droop.txt v(topa) v(topb) v(topc) v(topd) v(ina) v(inc)
.endc
.end
