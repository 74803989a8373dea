# Sizes in um, second hand-chosen design point: CIN gone and the LNTA narrowed for the input match
specification = "specs/zigbee.toml"

[lnta]
nmos = {w = 64, l = 0.13, ng = 16, count = 2}
pmos = {w = 40, l = 0.13, ng = 8, count = 2}
rf = {w = 1, l = 8}
ccn = {w = 20, l = 20, count = 2}
ccp = {w = 20, l = 20}
rb = {w = 0.5, l = 40}
cin = {w = 10, l = 10, count = 0}
rdc = {w = 0.5, l = 40}

[mixer]
switch = {w = 20, l = 0.13, ng = 4}

[tia]
cg = {w = 20, l = 0.26, ng = 4, count = 2}
sink = {w = 8, l = 2, ng = 4, count = 1}
rl = {w = 1, l = 13.5, count = 4}
c1 = {w = 20, l = 20, count = 10}
cm = {w = 20, l = 20, count = 20}

[bias]
reference = {w = 20, l = 1, ng = 4}
degenerated = {w = 80, l = 1, ng = 16, count = 1}
rs = {w = 0.5, l = 17}
mirror = {w = 16, l = 0.5, ng = 4}
sink_diode = {w = 2, l = 2, ng = 1}
lnta_feed = {w = 3.1, l = 2, ng = 1}
lnta_diode = {w = 3.33, l = 0.13, ng = 1}
startup_load = {w = 0.3, l = 20, ng = 1}
startup_sense = {w = 4, l = 0.5, ng = 1}
startup_kick = {w = 1, l = 0.5, ng = 1}
replica_feed = {w = 28, l = 0.5, ng = 7}
replica_cg = {w = 18, l = 0.26, ng = 4}
replica_lnta = {w = 4, l = 0.13, ng = 1}
decouple = {w = 20, l = 20}

[bench]
lbw_nh = 7.0
