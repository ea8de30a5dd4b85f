* A series resistor between RFIN and RFOUT, the noise bench's known answer
.param series_r=50
.subckt lna RFIN RFOUT VCC VSS
rseries RFIN RFOUT {series_r}
.ends lna
