* The cells of bench ramp
* penflash_array, extracted by Magic
.subckt penflash_array INP INN
.ends
