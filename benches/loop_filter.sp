loop_filter bench: switch on-resistance and off-leakage across the control window
.options method=trap abstol=1e-15 gmin=1e-15

vdd vdd 0 {vdd}

* CONTROL DRIVERS
Viso_b iso_b 0 dc 0
Vpre_b pre_b 0 dc 0
xiso 0 vdd iso_b iso INVx1_ASAP7_75t_R
xpre 0 vdd pre_b preset INVx1_ASAP7_75t_R

* FORCED NODES
* Ideal sources force both sides of each switch to read its current directly. abstol and gmin are
* lowered for the leakage, which still reads only to about 1 pA at 25 C and 20 pA at 125 C because
* the device currents cancel to that resolution.
Viout iout 0 dc 0.35
Vvctrl vctrl 0 dc 0.35
Vmid vmid 0 dc 0.35
xdut vdd 0 iout vctrl iso preset vmid loop_filter

.control
set num_threads=1
op
let vsup = v(vdd)
set supply = "$&vsup"

* ON-RESISTANCE
* iso low and preset low close the pump switch, 5 mV across it
set levels = ( 0.2 0.35 0.5 )
set names = ( low mid high )
alter viso_b dc = $supply
alter vpre_b dc = $supply
foreach n 1 2 3
  alter vvctrl dc = $levels[$n]
  alter vmid dc = $levels[$n]
  let vi = $levels[$n] + 0.005
  alter viout dc = $&vi
  op
  let r_iso = 0.005/abs(i(viout))/1e3
  echo "iso_ron_kohm_$names[$n] = $&r_iso"
end

* preset high closes the preset switch instead
alter viout dc = 0.35
alter vpre_b dc = 0
alter viso_b dc = 0
foreach n 1 2 3
  alter vvctrl dc = $levels[$n]
  let vm = $levels[$n] + 0.005
  alter vmid dc = $&vm
  op
  let r_pre = 0.005/abs(i(vmid))/1e3
  echo "preset_ron_kohm_$names[$n] = $&r_pre"
end

* OFF-LEAKAGE
* iso high and preset low, vctrl held mid-window, the far sides at both window ends
alter vpre_b dc = $supply
alter viso_b dc = 0
alter vvctrl dc = 0.35
foreach n 1 3
  alter viout dc = $levels[$n]
  alter vmid dc = $levels[$n]
  op
  let leak_iso = abs(i(viout))*1e12
  let leak_pre = abs(i(vmid))*1e12
  let leak_node = abs(i(vvctrl))*1e12
  echo "iso_off_leak_pa_far_$names[$n] = $&leak_iso"
  echo "preset_off_leak_pa_far_$names[$n] = $&leak_pre"
  echo "vctrl_leak_pa_far_$names[$n] = $&leak_node"
end
.endc
.end
