* The cells of bench offset
* penflash_array, extracted by Magic
.subckt penflash_array INP INN
.ends
