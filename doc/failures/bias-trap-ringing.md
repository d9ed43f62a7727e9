# Ringing ammeter currents in the bias testbench

With trapezoidal integration, benches/bias.sp at typ read icore as 49.31 µA after en rose again, against 49.37 µA after the supply ramp, with every node voltage equal to five digits. The supply ammeter read -1.3 µA with en low. The branch currents of the ammeter sources alternated from one time point to the next after each en edge, and the printed values were samples of that ringing. The testbench now uses Gear integration, and both settled values agree with the operating point.
