pmos_pair_tc: share of the tail current in each side of the 2- and 4-finger pairs at equal gates

.param itail=10n
VRAIL VDD 0 {vdd}
VGATE gate 0 1.8
ITAIL2 VDD S2 {itail}
ITAIL4 VDD S4 {itail}
VDA2 DA2 0 0.8
VDB2 DB2 0 0.8
VDA4 DA4 0 0.8
VDB4 DB4 0 0.8
XDUT DA2 DB2 gate gate S2 DA4 DB4 gate gate S4 VDD pmos_pair_tc

.control
op
let imbalance2 = (i(vda2) - i(vdb2)) / (i(vda2) + i(vdb2))
let imbalance4 = (i(vda4) - i(vdb4)) / (i(vda4) + i(vdb4))
let tail2 = (i(vda2) + i(vdb2)) / @itail2[dc]
echo "imbalance2 = $&imbalance2"
echo "imbalance4 = $&imbalance4"
echo "tail2 = $&tail2"
.endc
.end
