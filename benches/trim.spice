.include babt_bench.spice

.param code0=0 code1=0 code2=0 code3=0 code4=1

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vio vddio 0 {vddio}

* CHANNELS
* the tester forces 0.6 V on channel 3 through its 10 kohm source
vch0 src0 0 0.5
vch1 src1 0 0.5
vch2 src2 0 0.5
vch3 src3 0 0.6
vch4 src4 0 0.5
vch5 src5 0 0.5
vch6 src6 0 0.5
vch7 src7 0 0.5
vch8 src8 0 0.5
vch9 src9 0 0.5
vch10 src10 0 0.5
vch11 src11 0 0.5
vch12 src12 0 0.5
vch13 src13 0 0.5
vch14 src14 0 0.5
vch15 src15 0 0.5

* LOGIC STATE
* channel 3 on bank A selected and the bus active, as the sequencer holds it
vlo lo 0 0
vhi hi 0 {vccd}

* TRIM BITS
vt0 bit0 0 {code0*vccd}
vt1 bit1 0 {code1*vccd}
vt2 bit2 0 {code2*vccd}
vt3 bit3 0 {code3*vccd}
vt4 bit4 0 {code4*vccd}

xdut vdd vccd vddio src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 src12 src13 src14 src15
+ lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo hi lo hi lo lo bit0 bit1 bit2 bit3 bit4 pad babt_bench
cload pad 0 12p
