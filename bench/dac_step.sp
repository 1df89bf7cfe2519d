dac step after sampling, msb on the p side, msb-1 on the n side, then bit 6 on the p side

* supplies
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 10
vddl vddl 0 {vddl}
vss vss 0 0

* inputs at 0.65 and 0.35 of vdd, so the first bit is 1 and the second 0
vinp inp_src 0 {0.65*vdd}
rinp inp_src inp 1k
vinn inn_src 0 {0.35*vdd}
rinn inn_src inn 1k

* control edges: the frame starts at 10 ns with every bit set from the frame before
* msb-1 falls 50 us after the msb rather than 12.5 us, so that each step has a settled reference; the two land on different arrays
vsample sample_src 0 pwl(0 0 10n 0 11n {vddl} 50.01u {vddl} 50.011u 0)
vclear clear_src 0 pwl(0 {vddl} 10n {vddl} 11n 0)
vmsb msb_src 0 pwl(0 {vddl} 10n {vddl} 11n 0 56.26u 0 56.261u {vddl})
vmsb1 msb1_src 0 pwl(0 {vddl} 10n {vddl} 11n 0 106.26u 0 106.261u {vddl})
* bit 6 of the p side falls at 140 us with the comparator in reset, for a clean reading of the top-plate parasitic
vbit6 bit6_src 0 pwl(0 {vddl} 10n {vddl} 11n 0 140.01u 0 140.011u {vddl})

* kit buffers as the logic's output stage
xbs sample sample_src vddl vss sg13g2_buf_1
xbc clear clear_src vddl vss sg13g2_buf_1
xbm dacp8 msb_src vddl vss sg13g2_buf_1
xbm1 dacn7 msb1_src vddl vss sg13g2_buf_1
xbcp dacp7 clear_src vddl vss sg13g2_buf_1
xb6 dacp6 bit6_src vddl vss sg13g2_buf_1
xbcn dacn8 clear_src vddl vss sg13g2_buf_1
cws sample vss 5f $ wire estimate

* sampling switches
xsp inp topp sample vss sample_switch
xsn inn topn sample vss sample_switch

* comparator as the load, evaluating before each edge as in the converter
vclock clock_src 0 pwl(0 0 50.01u 0 50.011u {vddl} 56.25u {vddl} 56.251u 0 100.01u 0 100.011u {vddl} 106.25u {vddl} 106.251u 0)
xbk clock clock_src vddl vss sg13g2_buf_1
xbkb clockb clock_src vddl vss sg13g2_inv_1
vbulk bulk_src 0 {vdd < 0.325 ? 0.216 : (vdd < 0.4 ? 0.193 : 0.317)}
rbulk bulk_src bulk 100k
cbulk bulk vss 2p
xcmp topp topn clock clockb outp outn vdd vss bulk comparator
cop outp vss 2f
con outn vss 2f
cwcp topp vss 20f $ wire estimate, array to comparator
cwcn topn vss 20f $ wire estimate, array to comparator

* arrays
xcp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss cdac
xcn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac

* drivers, p side
xdp8 dacp8 bp8 vdd vss dac_driver wp=38.4u ngp=8
xdp7 dacp7 bp7 vdd vss dac_driver wp=19.2u ngp=4
xdp6 dacp6 bp6 vdd vss dac_driver wp=9.6u ngp=2
xdp5 clear bp5 vdd vss dac_driver wp=4.8u
xdp4 clear bp4 vdd vss dac_driver wp=2.4u
xdp3 clear bp3 vdd vss dac_driver wp=1.2u
xdp2 clear bp2 vdd vss dac_driver wp=0.6u
xdp1 clear bp1 vdd vss dac_driver wp=0.3u
xdp0 clear bp0 vdd vss dac_driver wp=0.15u

* drivers, n side
xdn8 dacn8 bn8 vdd vss dac_driver wp=38.4u ngp=8
xdn7 dacn7 bn7 vdd vss dac_driver wp=19.2u ngp=4
xdn6 clear bn6 vdd vss dac_driver wp=9.6u ngp=2
xdn5 clear bn5 vdd vss dac_driver wp=4.8u
xdn4 clear bn4 vdd vss dac_driver wp=2.4u
xdn3 clear bn3 vdd vss dac_driver wp=1.2u
xdn2 clear bn2 vdd vss dac_driver wp=0.6u
xdn1 clear bn1 vdd vss dac_driver wp=0.3u
xdn0 clear bn0 vdd vss dac_driver wp=0.15u

.control
save v(topp) v(topn) v(inp) v(inn) v(vdd) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0)
tran 20n 180u
wrdata dac_step.txt v(topp) v(topn) v(inp) v(inn) v(vdd) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0)
.endc
.end
