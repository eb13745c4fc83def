* Behavioural stand-in for tx_driver: a known-answer input of the driver-state bench tests, never a design view
* Each segment is weight/32 of 20 mS, scaled by (code + 32)/57 on pull-ups and (code + 32)/52 on
* pull-downs, so code 25 pulls up and code 20 pulls down with exactly 50 ohm a pad. Shunts go to a
* 10k/10k divider on vddtx. The segment logic follows tx_driver's enable semantics. The balance pins
* are not used.
.subckt tx_driver data data_b rise rise_b fall fall_b trans trans_b trans_steady
+ drv_en s15_drive s8_drive s8_shunt
+ s8_up s8_down s4_drive s4_shunt s4_up s4_down s2a_drive s2a_shunt s2a_up s2a_down s2b_drive
+ s2b_shunt s2b_up s2b_down s1_drive s1_shunt s1_up s1_down pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3
+ pd4 pd5 bs0 bs1 bs2 bs3 bts0 bts1 bts2 bts3 txp txn vdd_seg vdd vddtx vss

* data, transition and enable
bm m vss v = u(v(data, vss) - v(vddtx, vss) / 2)
bt t vss v = u(v(trans, vss) - v(vddtx, vss) / 2)
ben en vss v = u(v(drv_en, vss) - v(vddtx, vss) / 2)

* code scales
bfu fu vss v = (32 + u(v(pu0, vss) - 0.6) + 2 * u(v(pu1, vss) - 0.6) + 4 * u(v(pu2, vss) - 0.6)
+ + 8 * u(v(pu3, vss) - 0.6) + 16 * u(v(pu4, vss) - 0.6) + 32 * u(v(pu5, vss) - 0.6)) / 57
bfd fd vss v = (32 + u(v(pd0, vss) - 0.6) + 2 * u(v(pd1, vss) - 0.6) + 4 * u(v(pd2, vss) - 0.6)
+ + 8 * u(v(pd3, vss) - 0.6) + 16 * u(v(pd4, vss) - 0.6) + 32 * u(v(pd5, vss) - 0.6)) / 52

* static enables
bd15 d15 vss v = u(v(s15_drive, vss) - 0.6)
bd8 d8 vss v = u(v(s8_drive, vss) - 0.6)
bs8 s8 vss v = u(v(s8_shunt, vss) - 0.6)
bu8 u8 vss v = u(v(s8_up, vss) - 0.6)
bn8 n8 vss v = u(v(s8_down, vss) - 0.6)
bd4 d4 vss v = u(v(s4_drive, vss) - 0.6)
bs4 s4 vss v = u(v(s4_shunt, vss) - 0.6)
bu4 u4 vss v = u(v(s4_up, vss) - 0.6)
bn4 n4 vss v = u(v(s4_down, vss) - 0.6)
bd2a d2a vss v = u(v(s2a_drive, vss) - 0.6)
bs2a s2a vss v = u(v(s2a_shunt, vss) - 0.6)
bu2a u2a vss v = u(v(s2a_up, vss) - 0.6)
bn2a n2a vss v = u(v(s2a_down, vss) - 0.6)
bd2b d2b vss v = u(v(s2b_drive, vss) - 0.6)
bs2b s2b vss v = u(v(s2b_shunt, vss) - 0.6)
bu2b u2b vss v = u(v(s2b_up, vss) - 0.6)
bn2b n2b vss v = u(v(s2b_down, vss) - 0.6)
bd1 d1 vss v = u(v(s1_drive, vss) - 0.6)
bs1 s1 vss v = u(v(s1_shunt, vss) - 0.6)
bu1 u1 vss v = u(v(s1_up, vss) - 0.6)
bn1 n1 vss v = u(v(s1_down, vss) - 0.6)

* a segment drives the data on transition bits with drive, and on other bits with drive and no neutral enable
br15 r15 vss v = v(d15)
br8 r8 vss v = v(d8) * (v(t) + (1 - v(t)) * (1 - v(s8) - v(u8) - v(n8)))
br4 r4 vss v = v(d4) * (v(t) + (1 - v(t)) * (1 - v(s4) - v(u4) - v(n4)))
br2a r2a vss v = v(d2a) * (v(t) + (1 - v(t)) * (1 - v(s2a) - v(u2a) - v(n2a)))
br2b r2b vss v = v(d2b) * (v(t) + (1 - v(t)) * (1 - v(s2b) - v(u2b) - v(n2b)))
br1 r1 vss v = v(d1) * (v(t) + (1 - v(t)) * (1 - v(s1) - v(u1) - v(n1)))

* weights of the pull-ups, pull-downs and shunts of txp, in 1/32; txn swaps up and down
bup up vss v = 15 * v(r15) * v(m) + 8 * (v(r8) * v(m) + (1 - v(r8)) * v(u8))
+ + 4 * (v(r4) * v(m) + (1 - v(r4)) * v(u4)) + 2 * (v(r2a) * v(m) + (1 - v(r2a)) * v(u2a))
+ + 2 * (v(r2b) * v(m) + (1 - v(r2b)) * v(u2b)) + 1 * (v(r1) * v(m) + (1 - v(r1)) * v(u1))
bdn dn vss v = 15 * v(r15) * (1 - v(m)) + 8 * (v(r8) * (1 - v(m)) + (1 - v(r8)) * v(n8))
+ + 4 * (v(r4) * (1 - v(m)) + (1 - v(r4)) * v(n4)) + 2 * (v(r2a) * (1 - v(m)) + (1 - v(r2a)) * v(n2a))
+ + 2 * (v(r2b) * (1 - v(m)) + (1 - v(r2b)) * v(n2b)) + 1 * (v(r1) * (1 - v(m)) + (1 - v(r1)) * v(n1))
bsh sh vss v = 8 * (1 - v(r8)) * v(s8) + 4 * (1 - v(r4)) * v(s4) + 2 * (1 - v(r2a)) * v(s2a)
+ + 2 * (1 - v(r2b)) * v(s2b) + 1 * (1 - v(r1)) * v(s1)

* pads
rleakp txp vss 1g
rleakn txn vss 1g
rmidu vddtx vmid 10k
rmidd vmid vss 10k
cmid vmid vss 4p
bpup vddtx txp i = 0.02 / 32 * v(en) * v(fu) * v(up) * v(vddtx, txp)
bpdp txp vss i = 0.02 / 32 * v(en) * v(fd) * v(dn) * v(txp, vss)
bshp txp vmid i = 0.02 / 32 * v(en) * v(sh) * v(txp, vmid)
bpun vddtx txn i = 0.02 / 32 * v(en) * v(fu) * v(dn) * v(vddtx, txn)
bpdn txn vss i = 0.02 / 32 * v(en) * v(fd) * v(up) * v(txn, vss)
bshn txn vmid i = 0.02 / 32 * v(en) * v(sh) * v(txn, vmid)
.ends tx_driver
