mim_array_tc: C1 over C2 from the current each bottom plate couples into TOP held at ground

VTOP TOP 0 0
VC1 C1 0 dc 0 ac 1
VC2 C2 0 dc 0 ac 0
VDUMMY DUMMY 0 0
XDUT TOP C2 C1 DUMMY mim_array_tc

.control
ac lin 1 1k 1k
let c1 = abs(imag(i(vtop))) / (2 * pi * 1k)
alter vc1 ac = 0
alter vc2 ac = 1
ac lin 1 1k 1k
let c2 = abs(imag(i(vtop))) / (2 * pi * 1k)
let ratio = ac1.c1 / c2
let c1_ff = ac1.c1 * 1e15
let c2_ff = c2 * 1e15
echo "ratio = $&ratio"
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
.endc
.end
