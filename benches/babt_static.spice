.include babt_bench.spice

* SUPPLIES
vdd vdd 0 dc {vdd} ac {vdd_ac}
vcc vccd 0 {vccd}
vio vddio 0 {vddio}

* IDLE CHANNELS
vch0 src0 0 0.5
vch1 src1 0 0.5
vch2 src2 0 0.5
vch4 src4 0 0.5
vch5 src5 0 0.5
vch6 src6 0 0.5
vch7 src7 0 0.5

* LOGIC STATE
* channel 3 selected and active at trim code 16, as the sequencer holds it
vlo lo 0 0
vhi hi 0 {vccd}
xdut vdd vccd vddio src0 src1 src2 src3 src4 src5 src6 src7
+ lo lo lo hi lo lo lo lo hi lo lo lo lo lo hi pad babt_bench
