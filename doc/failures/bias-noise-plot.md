# Noise analysis after a supply sweep

When benches/bias.sp ran a dc sweep of the supply source before the .noise analysis, ngspice produced no noise plot and the noise figures failed at every corner. The supply sweep was moved after the noise analysis, and the noise runs again.
