kind = "analog"

[[spec]]
name = "latch_offset"
figure = "latch.offset_mv"
max = 5
unit = "mV"

[[spec]]
name = "latch_delay"
figure = "latch.delay_ps"
max = 1000
unit = "ps"

