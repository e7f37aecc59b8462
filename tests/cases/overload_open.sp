* overload_open: A and B left apart, so no current flows and neither Ron nor the limit
* can be read
.param vdd=3.3
.subckt limiter A B SET VDDG COM
.ends limiter
