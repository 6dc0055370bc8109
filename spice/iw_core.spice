* iw_core: amplifier, limiter, start-up control and bias
.subckt iw_core VDD VSS XTAL IREF EN D DREF NB ENA FIRE
xbias VDD VSS IREF ENA NB PB iw_bias
xstartup VDD VSS EN NB FIRE IPTAT ENA XTAL iw_startup
xamp VDD VSS XTAL G D DREF NB ENA iw_amp
xlimiter VDD VSS D DREF G FIRE IPTAT ENA NB iw_limiter
.ends
