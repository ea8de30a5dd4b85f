* Known answer of the noise bench: a series resistor between RFIN and RFOUT
.param series_r=50
.subckt lna RFIN RFOUT VCC VSS
rseries RFIN RFOUT {series_r}
.ends lna
