* The cells of bench holdoff
* holdoff
.subckt holdoff a b
.ends
