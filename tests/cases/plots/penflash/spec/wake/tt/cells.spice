* The cells of bench wake
* penflash_array, extracted by Magic
.subckt penflash_array INP INN
.ends
