* -----------------------------------------------------------------------------
* bias.inc      ibias from the bias block on a separate supply
* -----------------------------------------------------------------------------
* The bench's cell takes the first output. The others feed copies of the
* OTA's bias diode, as the other integrators load them; a bench that puts a
* cell of its own on ibias_2 sets bias_second_load = 0. The block draws from
* vbs, so the current of Vdd stays the bench cell's.
.param bias_second_load = 1
Vbs    vbs    0      {vdd}
Xbias  ibias  ibias_2 ibias_3 ibias_4 vss vbs vss bias
Rbl2   ibias_2 bl2   {bias_second_load > 0.5 ? 1m : 1e15}
XBL2A  bl2    bl2    vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL2B  bl2    bl2    vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL3A  ibias_3 ibias_3 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL3B  ibias_3 ibias_3 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL4A  ibias_4 ibias_4 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL4B  ibias_4 ibias_4 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
