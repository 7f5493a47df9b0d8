LANCA whole channel, short conversion of 1.5 uA on the 2 uA range from a settled hold state
.param entry1=0 entry0=1 run=0 cal=0 short_conv=1 range=1
.param icell=1.5u
.include benches/lanca_convert.inc
.end
