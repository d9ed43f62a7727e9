# Bias output current moving with the port voltage

Without cascodes the icore output (40/2 µm NMOS) changed by 14% between port voltages of vdd - 0.8 V and vdd - 0.4 V in benches/bias.sp at typ, and by 11% with 80/4 µm devices. Because a consumer's diode voltage moves with corner and temperature, this error would have undone part of the temperature flattening. Each output now has a 1 µm cascode biased by a weak diode, and the change is 0.4% at typ and fast and 2.1% at slow.
