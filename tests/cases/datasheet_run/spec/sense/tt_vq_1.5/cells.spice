* The cells of bench sense
* sense, extracted by the project
* sense
.subckt sense a b
.ends
