* MAYTAP integrator 1 wiring loads, as extracted from its layout (signoff extraction of 57b514c)
cwvgp vgp vss 412f
cwvgn vgn vss 425f
cwx1p x1p vss 347f
cwx1n x1n vss 350f
cwo1p o1p vss 132f
cwo1n o1n vss 132f
