# a thd testbench whose post command computes no harmonics
[[bench]]
name = "thd"
deck = "benches/thd.sp"
post = "python3 -m catcal.offset thd.txt --window offset_mv:1u:2u"
