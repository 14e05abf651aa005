* The cells of bench record
* penflash_array, extracted by Magic
.subckt penflash_array INP INN
.ends
