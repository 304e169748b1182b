pmos_mirror_tc: output over input current of the 1:1 and 1:4 mirrors at equal drain voltages

.param iin=10n
VRAIL VDD 0 {vdd}
IIN1 IN1 0 {iin}
IIN4 IN4 0 {iin}

* outputs follow their inputs, so the ratio carries no drain-voltage error
EOUT1 force1 0 IN1 0 1
VSENSE1 OUT1 force1 0
EOUT4 force4 0 IN4 0 1
VSENSE4 OUT4 force4 0
XDUT IN1 OUT1 IN4 OUT4 VDD pmos_mirror_tc

.control
op
let ratio1 = i(vsense1) / @iin1[dc]
let ratio4 = i(vsense4) / @iin4[dc]
echo "ratio1 = $&ratio1"
echo "ratio4 = $&ratio4"
.endc
.end
