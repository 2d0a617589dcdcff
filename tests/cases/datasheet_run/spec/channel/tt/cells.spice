* The cells of bench channel
* sense, extracted by the project
* sense
.subckt sense a b
.ends
* rdrv, extracted by Magic
.subckt rdrv a b
.ends
* holdoff
.subckt holdoff a b
.ends
