* tuning_dac block bench: output currents over codes, ratio and supply current

vdd vdd 0 {vdd}
bref 0 iref i=100n*(temper+273.15)/300.15

* outputs held where the core's nodes sit
vo1c itun1c 0 0.5
vo1e itun1e 0 0.4
vo2c itun2c 0 0.5
vo2e itun2e 0 0.4

vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vcb4 code_b4 0 {vdd}
vcb3 code_b3 0 {vdd}
vcb2 code_b2 0 {vdd}
vcb1 code_b1 0 {vdd}
vcb0 code_b0 0 {vdd}

xdac vdd 0 iref itun1c itun1e itun2c itun2e code4 code3 code2 code1 code0
+ code_b4 code_b3 code_b2 code_b1 code_b0 tuning_dac

.control
op
let iref_na = @bref[i]*1e9
print iref_na
foreach code 0 1 16 31
  let c = $code
  foreach bit 0 1 2 3 4
    let b = floor(c/2^$bit) - 2*floor(c/2^($bit+1))
    let vb = b*v(vdd)
    let vbb = v(vdd) - vb
    alter vc{$bit} dc = $&vb
    alter vcb{$bit} dc = $&vbb
  end
  op
  let i1c_c{$code}_na = i(vo1c)*1e9
  let i1e_c{$code}_na = i(vo1e)*1e9
  let i2c_c{$code}_na = i(vo2c)*1e9
  let ratio_c{$code} = i(vo2c)/i(vo1c)
  let match_c{$code} = i(vo1e)/i(vo1c)
  let supply_c{$code}_na = -i(vdd)*1e9
  print i1c_c{$code}_na i1e_c{$code}_na i2c_c{$code}_na ratio_c{$code} match_c{$code} supply_c{$code}_na
end
.endc
.end
