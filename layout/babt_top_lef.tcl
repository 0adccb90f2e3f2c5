gds read build/layout/babt_top.gds
load babt_top
select top cell

# PINS
port makeall
foreach net {vdd vccd} {
    port $net use power
    port $net class inout
}
port vss use ground
port vss class inout
foreach net {ibias pad ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15} {
    port $net class inout
}
foreach net {ch_en_n0 ch_en_n1 ch_en_n2 ch_en_n3 ch_en_n4 ch_en_n5 ch_en_n6 ch_en_n7 ch_en_n8 ch_en_n9 ch_en_n10
             ch_en_n11 ch_en_n12 ch_en_n13 ch_en_n14 ch_en_n15 bank_en_n0 bank_en_n1 oe_n pd boost trim0 trim1
             trim2 trim3 trim4} {
    port $net class input
}

# every other shape is an obstruction
lef write build/layout/babt_top.lef -hide
quit -noprompt
