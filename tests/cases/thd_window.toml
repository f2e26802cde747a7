# a configuration's testbenches, for the model testbench's reading of the thd window
[[bench]]
name = "system"
deck = "benches/system.sp"
post = "python3 -m catcal.harmonics system.txt --start 12u --periods 1"

[[bench]]
name = "thd"
deck = "benches/thd.sp"
post = "python3 -m catcal.harmonics thd.txt --start 3u --periods 2"
