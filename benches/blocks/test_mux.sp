* test_mux block bench: off leakage of every channel and on-resistance over the signal range

* gmin and abstol sit well below the pA leakage that is measured
.option gmin=1e-15 abstol=1e-16 vntol=1e-9

VDD vdd 0 {vdd}
VS0 in_node 0 0.4
VS1 v1 0 0.4
VS2 v2 0 0.4
VS3 tleg 0 0
VBUS tbus 0 0

VON3 ch_on3 0 0
VON2 ch_on2 0 0
VON1 ch_on1 0 0
VON0 ch_on0 0 0
VOFF3 ch_off3 0 {vdd}
VOFF2 ch_off2 0 {vdd}
VOFF1 ch_off1 0 {vdd}
VOFF0 ch_off0 0 {vdd}

XMUX vdd 0 in_node v1 v2 tleg tbus ch_on3 ch_on2 ch_on1 ch_on0
+ ch_off3 ch_off2 ch_off1 ch_off0 test_mux

.control
op
set vs = $&v(vdd)

* off leakage, every channel off, current drawn from each node
foreach level 150 400
  let vin = $level / 1000
  alter vs0 dc = $&vin
  alter vs1 dc = $&vin
  alter vs2 dc = $&vin
  op
  let leak_in_node_mv$level = -i(vs0)
  let leak_v1_mv$level = -i(vs1)
  let leak_v2_mv$level = -i(vs2)
  print leak_in_node_mv$level leak_v1_mv$level leak_v2_mv$level
end
alter vs0 dc = 0.4
alter vs1 dc = 0.4
alter vs2 dc = 0.4

* on-resistance, signal 0 to 0.5 V, 5 mV across the channel
* the operating point is 0.4 V for channels 0 to 2 and 0 V for channel 3
foreach ch 0 1 2 3
  set vop = 400
  if $ch = 3
    set vop = 0
  end
  alter von$ch dc = $vs
  alter voff$ch dc = 0
  set rmin = 1e12
  set rmax = 0
  foreach level 0 100 200 300 400 500
    let vsig = $level / 1000
    let vbus = vsig + 0.005
    alter vs$ch dc = $&vsig
    alter vbus dc = $&vbus
    op
    let ron = 0.005 / -i(vbus)
    if $level = $vop
      set rop = $&ron
    end
    if ron < $rmin
      set rmin = $&ron
    end
    if ron > $rmax
      set rmax = $&ron
    end
  end
  let ron_op_ch$ch = $rop
  let ron_min_ch$ch = $rmin
  let ron_max_ch$ch = $rmax
  print ron_op_ch$ch ron_min_ch$ch ron_max_ch$ch
  alter von$ch dc = 0
  alter voff$ch dc = $vs
end
.endc
.end
