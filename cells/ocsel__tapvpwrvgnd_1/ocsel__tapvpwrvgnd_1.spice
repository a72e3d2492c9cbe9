* ocsel__tapvpwrvgnd_1: well tap.  VPWR ties the nwell, VGND the substrate
* through the taps; there are no devices.  Hand-written schematic.
.subckt ocsel__tapvpwrvgnd_1 VGND VPWR
.ends
