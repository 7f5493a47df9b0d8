LANCA whole channel, short conversion of 0.25 uA on the 0.5 uA range from a settled hold state
.param entry1=0 entry0=1 run=0 cal=0 short_conv=1 range=0
.param icell=0.25u
.include benches/lanca_convert.inc
.end
