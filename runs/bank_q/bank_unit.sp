* ONARD ilfd1 band bank unit: Q and capacitance at 30 GHz against finger width

* JUNCTIONS
* Outer strips 0.34 um, inner 0.38 um shared by two fingers, as the PCell draws them; perimeters
* include the gate edge, as the extraction counts them.
.func area(wf, ng) {wf*(0.68u + (ng - 1)*0.38u)/2}
.func perim(wf, ng) {(ng + 1)*wf + 0.68u + (ng - 1)*0.38u}

* One device of ng fingers, as the schematic has it (pre_layout=1 before the wider fingers,
* 0 with them).
.subckt drawn g t total=2.5u n=6 pre=1
xm t g t 0 sg13_hv_nmos w={total} l=0.45u ng={n} as={area(total/n, n)} ad={area(total/n, n)}
+ ps={perim(total/n, n)} pd={perim(total/n, n)} rfmode=1 pre_layout={pre}
.ends drawn

* The same device finger by finger, as the extracted netlist has it.
.subckt fingers g t total=2.5u n=6
xm t g t 0 sg13_hv_nmos w={total/n} l=0.45u ng=1 m={n} as={area(total/n, n)/n} ad={area(total/n, n)/n}
+ ps={perim(total/n, n)/n} pd={perim(total/n, n)/n} rfmode=1 pre_layout=0
.ends fingers

* BIT NET
* Low: channel inverted, capacitance in. High: the gates sit 0.4 V under it.
vhi hi 0 {vdd}

* COLLECTOR UNITS, 2.5 UM
vg_cs417i g_cs417i 0 dc {vdd-0.4} ac 1
xcs417i g_cs417i 0 drawn total=2.5u n=6
vg_cs417o g_cs417o 0 dc {vdd-0.4} ac 1
xcs417o g_cs417o hi drawn total=2.5u n=6
vg_cf417i g_cf417i 0 dc {vdd-0.4} ac 1
xcf417i g_cf417i 0 fingers total=2.5u n=6
vg_cf417o g_cf417o 0 dc {vdd-0.4} ac 1
xcf417o g_cf417o hi fingers total=2.5u n=6

vg_cs625i g_cs625i 0 dc {vdd-0.4} ac 1
xcs625i g_cs625i 0 drawn total=2.5u n=4
vg_cs625o g_cs625o 0 dc {vdd-0.4} ac 1
xcs625o g_cs625o hi drawn total=2.5u n=4
vg_cf625i g_cf625i 0 dc {vdd-0.4} ac 1
xcf625i g_cf625i 0 fingers total=2.5u n=4
vg_cf625o g_cf625o 0 dc {vdd-0.4} ac 1
xcf625o g_cf625o hi fingers total=2.5u n=4

vg_cs1250i g_cs1250i 0 dc {vdd-0.4} ac 1
xcs1250i g_cs1250i 0 drawn total=2.5u n=2
vg_cs1250o g_cs1250o 0 dc {vdd-0.4} ac 1
xcs1250o g_cs1250o hi drawn total=2.5u n=2
vg_cf1250i g_cf1250i 0 dc {vdd-0.4} ac 1
xcf1250i g_cf1250i 0 fingers total=2.5u n=2
vg_cf1250o g_cf1250o 0 dc {vdd-0.4} ac 1
xcf1250o g_cf1250o hi fingers total=2.5u n=2

vg_cs2500i g_cs2500i 0 dc {vdd-0.4} ac 1
xcs2500i g_cs2500i 0 drawn total=2.5u n=1
vg_cs2500o g_cs2500o 0 dc {vdd-0.4} ac 1
xcs2500o g_cs2500o hi drawn total=2.5u n=1
vg_cf2500i g_cf2500i 0 dc {vdd-0.4} ac 1
xcf2500i g_cf2500i 0 fingers total=2.5u n=1
vg_cf2500o g_cf2500o 0 dc {vdd-0.4} ac 1
xcf2500o g_cf2500o hi fingers total=2.5u n=1

* BASE UNITS, 1.5 UM
vg_bs375i g_bs375i 0 dc {vdd-0.4} ac 1
xbs375i g_bs375i 0 drawn total=1.5u n=4
vg_bs375o g_bs375o 0 dc {vdd-0.4} ac 1
xbs375o g_bs375o hi drawn total=1.5u n=4
vg_bf375i g_bf375i 0 dc {vdd-0.4} ac 1
xbf375i g_bf375i 0 fingers total=1.5u n=4
vg_bf375o g_bf375o 0 dc {vdd-0.4} ac 1
xbf375o g_bf375o hi fingers total=1.5u n=4

vg_bs750i g_bs750i 0 dc {vdd-0.4} ac 1
xbs750i g_bs750i 0 drawn total=1.5u n=2
vg_bs750o g_bs750o 0 dc {vdd-0.4} ac 1
xbs750o g_bs750o hi drawn total=1.5u n=2
vg_bf750i g_bf750i 0 dc {vdd-0.4} ac 1
xbf750i g_bf750i 0 fingers total=1.5u n=2
vg_bf750o g_bf750o 0 dc {vdd-0.4} ac 1
xbf750o g_bf750o hi fingers total=1.5u n=2

vg_bs1500i g_bs1500i 0 dc {vdd-0.4} ac 1
xbs1500i g_bs1500i 0 drawn total=1.5u n=1
vg_bs1500o g_bs1500o 0 dc {vdd-0.4} ac 1
xbs1500o g_bs1500o hi drawn total=1.5u n=1
vg_bf1500i g_bf1500i 0 dc {vdd-0.4} ac 1
xbf1500i g_bf1500i 0 fingers total=1.5u n=1
vg_bf1500o g_bf1500o 0 dc {vdd-0.4} ac 1
xbf1500o g_bf1500o hi fingers total=1.5u n=1

* KEPT FINGERS
* One FB1 capacitor of each node as the bank now has it.
vg_cs1600i g_cs1600i 0 dc {vdd-0.4} ac 1
xcs1600i g_cs1600i 0 drawn total=3.2u n=2
vg_cs1600o g_cs1600o 0 dc {vdd-0.4} ac 1
xcs1600o g_cs1600o hi drawn total=3.2u n=2
vg_cf1600i g_cf1600i 0 dc {vdd-0.4} ac 1
xcf1600i g_cf1600i 0 fingers total=3.2u n=2
vg_cf1600o g_cf1600o 0 dc {vdd-0.4} ac 1
xcf1600o g_cf1600o hi fingers total=3.2u n=2
vg_cn1600i g_cn1600i 0 dc {vdd-0.4} ac 1
xcn1600i g_cn1600i 0 drawn total=3.2u n=2 pre=0
vg_cn1600o g_cn1600o 0 dc {vdd-0.4} ac 1
xcn1600o g_cn1600o hi drawn total=3.2u n=2 pre=0

vg_bs920i g_bs920i 0 dc {vdd-0.4} ac 1
xbs920i g_bs920i 0 drawn total=1.84u n=2
vg_bs920o g_bs920o 0 dc {vdd-0.4} ac 1
xbs920o g_bs920o hi drawn total=1.84u n=2
vg_bf920i g_bf920i 0 dc {vdd-0.4} ac 1
xbf920i g_bf920i 0 fingers total=1.84u n=2
vg_bf920o g_bf920o 0 dc {vdd-0.4} ac 1
xbf920o g_bf920o hi fingers total=1.84u n=2
vg_bn920i g_bn920i 0 dc {vdd-0.4} ac 1
xbn920i g_bn920i 0 drawn total=1.84u n=2 pre=0
vg_bn920o g_bn920o 0 dc {vdd-0.4} ac 1
xbn920o g_bn920o hi drawn total=1.84u n=2 pre=0

.control
ac lin 1 30e9 30e9
foreach unit cs417 cf417 cs625 cf625 cs1250 cf1250 cs2500 cf2500 cs1600 cf1600 cn1600 bs375 bf375 bs750 bf750 bs1500 bf1500 bs920 bf920 bn920
  foreach state i o
    let y = -vg_{$unit}{$state}#branch
    let q = imag(y)/real(y)
    let c = 1e15*imag(y)/(2*pi*30e9)
    echo "q_{$unit}{$state} = $&q"
    echo "c_ff_{$unit}{$state} = $&c"
  end
end
.endc
.end
