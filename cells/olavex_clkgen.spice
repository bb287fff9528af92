**********************************************************************
* olavex_clkgen.spice : path phases, early phases and reset sync
**********************************************************************
.subckt olavex_clkgen clk rst_n pa pab pb pbb pae pbe ra rb rst rstb sel vdd vddd vss

*=====================================================================
* Clock logic on vddd
*=====================================================================

* clock input resistor
* 2.1 kohm rppd in series with the first gates; without it the pin node is
* 50 ohm of source into 5 fF, a time constant of 0.25 ps
xrin    clk           clk_series        vss    rppd w=0.5u l=4u

* clock inverter
xclkn   clkb          clk_series        vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xclkp   clkb          clk_series        vddd   vddd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* second clock inverter
* The flops and the clock level shifter take clock_in and clkb, both sharp. On
* the pin's 1 ns edge the two transmission gates of a flop were on together,
* which raced the divider's loop through both latches.
xclin   clock_in      clkb          vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xclip   clock_in      clkb          vddd   vddd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* reset synchroniser, first flop
* Each latch is a transmission gate into an inverter held by a weak keeper.
* rst_n low forces the slave high through xs1clr, so reset asserts at once.
xs1tin  rst_n         clkb          sync1_master  vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs1tip  rst_n         clock_in      sync1_master  vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs1fn   sync1_inv     sync1_master  vss    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs1fp   sync1_inv     sync1_master  vddd   vddd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs1kn   sync1_master  sync1_inv     vss    vss   sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xs1kp   sync1_master  sync1_inv     vddd   vddd  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xs1ton  sync1_inv     clock_in      sync1_slave   vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs1top  sync1_inv     clkb          sync1_slave   vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs1on   sync1_out     sync1_slave   vss    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs1op   sync1_out     sync1_slave   vddd   vddd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs1ln   sync1_slave   sync1_out     vss    vss   sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xs1lp   sync1_slave   sync1_out     vddd   vddd  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xs1clr  sync1_slave   rst_n         vddd   vddd  sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* reset synchroniser, second flop
xs2tin  sync1_out     clkb          sync2_master  vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs2tip  sync1_out     clock_in      sync2_master  vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs2fn   sync2_inv     sync2_master  vss    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs2fp   sync2_inv     sync2_master  vddd   vddd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs2kn   sync2_master  sync2_inv     vss    vss   sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xs2kp   sync2_master  sync2_inv     vddd   vddd  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xs2ton  sync2_inv     clock_in      sync2_slave   vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs2top  sync2_inv     clkb          sync2_slave   vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs2on   sync2_out     sync2_slave   vss    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs2op   sync2_out     sync2_slave   vddd   vddd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs2ln   sync2_slave   sync2_out     vss    vss   sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xs2lp   sync2_slave   sync2_out     vddd   vddd  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xs2clr  sync2_slave   rst_n         vddd   vddd  sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* divider input, held at phase b until released
xdnan   div_next      sel           div_nand  vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xdnbn   div_nand      sync2_out     vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xdnap   div_next      sel           vddd   vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xdnbp   div_next      sync2_out     vddd   vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* divider flop
* div_master holds the next phase from the falling clock edge onwards, so the
* early phases can be cut by the rising edge itself.
xdvtin  div_next      clkb          div_master    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xdvtip  div_next      clock_in      div_master    vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xdvfn   div_inv       div_master    vss    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xdvfp   div_inv       div_master    vddd   vddd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xdvkn   div_master    div_inv       vss    vss   sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xdvkp   div_master    div_inv       vddd   vddd  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xdvton  div_inv       clock_in      div_slave     vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xdvtop  div_inv       clkb          div_slave     vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xdvon   sel           div_slave     vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xdvop   sel           div_slave     vddd   vddd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xdvln   div_slave     sel           vss    vss   sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xdvlp   div_slave     sel           vddd   vddd  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* sel is the divider output, high in phase b
xwsel   sel           vss    cparasitic c=5f

*=====================================================================
* Level shifters to vdd
*=====================================================================

* clock
xlcn1   clk_high_b    clock_in      vss    vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xlcn2   clk_high      clkb          vss    vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xlcp1   clk_high_b    clk_high      vdd    vdd   sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xlcp2   clk_high      clk_high_b    vdd    vdd   sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* next phase
xlnn1   next_high_b   div_master    vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xlnn2   next_high     div_inv       vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xlnp1   next_high_b   next_high     vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xlnp2   next_high     next_high_b   vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* present phase
xlsn1   state_high_b  sel           vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xlsn2   state_high    div_slave     vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xlsp1   state_high_b  state_high    vdd    vdd   sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xlsp2   state_high    state_high_b  vdd    vdd   sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* reset, high while the second flop is low
xlrn1   reset_high_b  sync2_slave   vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xlrn2   reset_high    sync2_out     vss    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xlrp1   reset_high_b  reset_high    vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xlrp2   reset_high    reset_high_b  vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u

*=====================================================================
* Phases on vdd
*=====================================================================

* phase end delay
* The present phase reaches the gates 1.5 ns late, so that pa and pb fall
* after the early phases, which are cut straight from the clock.
xrsd    state_high    state_late    vss    rppd w=0.5u l=29u
xcsd    state_late    vss    cap_cmim w=10u l=10u
xrsdb   state_high_b  state_late_b  vss    rppd w=0.5u l=29u
xcsdb   state_late_b  vss    cap_cmim w=10u l=10u

* non-overlap delay
* A phase may start only 4 ns after the other has gone low at its load.
xroa    pab           pa_off        vss    rppd w=0.5u l=58u
xcoa    pa_off        vss    cap_cmim w=11.5u l=11.5u
xrob    pbb           pb_off        vss    rppd w=0.5u l=58u
xcob    pb_off        vss    cap_cmim w=11.5u l=11.5u

* phase a gate
xgan1   pa_n          state_late_b  gan1   vss   sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xgan2   gan1          pb_off        gan2   vss   sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xgan3   gan2          reset_high_b  vss    vss   sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xgap1   pa_n          state_late_b  vdd    vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xgap2   pa_n          pb_off        vdd    vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xgap3   pa_n          reset_high_b  vdd    vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* phase b gate
xgbn1   pb_n          state_late    gbn1   vss   sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xgbn2   gbn1          pa_off        gbn2   vss   sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xgbn3   gbn2          reset_high_b  vss    vss   sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xgbp1   pb_n          state_late    vdd    vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xgbp2   pb_n          pa_off        vdd    vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xgbp3   pb_n          reset_high_b  vdd    vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* phase drivers, 8 pF in a few ns
xdan    pa            pa_n          vss    vss   sg13_lv_nmos w=20u   l=0.13u ng=4 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u
xdap    pa            pa_n          vdd    vdd   sg13_lv_pmos w=40u   l=0.13u ng=8 as=13.6p  ad=13.6p  ps=80.68u pd=80.68u
xman    pa_mid        pa_n          vss    vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmap    pa_mid        pa_n          vdd    vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xdabn   pab           pa_mid        vss    vss   sg13_lv_nmos w=20u   l=0.13u ng=4 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u
xdabp   pab           pa_mid        vdd    vdd   sg13_lv_pmos w=40u   l=0.13u ng=8 as=13.6p  ad=13.6p  ps=80.68u pd=80.68u
xdbn    pb            pb_n          vss    vss   sg13_lv_nmos w=20u   l=0.13u ng=4 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u
xdbp    pb            pb_n          vdd    vdd   sg13_lv_pmos w=40u   l=0.13u ng=8 as=13.6p  ad=13.6p  ps=80.68u pd=80.68u
xmbn    pb_mid        pb_n          vss    vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmbp    pb_mid        pb_n          vdd    vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xdbbn   pbb           pb_mid        vss    vss   sg13_lv_nmos w=20u   l=0.13u ng=4 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u
xdbbp   pbb           pb_mid        vdd    vdd   sg13_lv_pmos w=40u   l=0.13u ng=8 as=13.6p  ad=13.6p  ps=80.68u pd=80.68u

*=====================================================================
* Early phases and releases
*=====================================================================

* early phase a gate
* pae_n = not(rst or (pb_off and not(clk and next is b))). Both early gates
* have the same devices in the same places, so the two sampling edges match.
xean1   pae_n         reset_high    vss    vss   sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xean2   pae_n         pb_off        ean    vss   sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xean3   ean           clk_high_b    vss    vss   sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xean4   ean           next_high_b   vss    vss   sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xeap1   eap1          reset_high    vdd    vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xeap2   pae_n         pb_off        eap1   vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xeap3   eap2          clk_high_b    eap1   vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xeap4   pae_n         next_high_b   eap2   vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* early phase b gate
xebn1   pbe_n         reset_high    vss    vss   sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xebn2   pbe_n         pa_off        ebn    vss   sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xebn3   ebn           clk_high_b    vss    vss   sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xebn4   ebn           next_high     vss    vss   sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xebp1   ebp1          reset_high    vdd    vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xebp2   pbe_n         pa_off        ebp1   vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xebp3   ebp2          clk_high_b    ebp1   vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xebp4   pbe_n         next_high     ebp2   vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* early phase drivers
xdaen   pae           pae_n         vss    vss   sg13_lv_nmos w=10u   l=0.13u ng=2 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xdaep   pae           pae_n         vdd    vdd   sg13_lv_pmos w=20u   l=0.13u ng=4 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u
xdben   pbe           pbe_n         vss    vss   sg13_lv_nmos w=10u   l=0.13u ng=2 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xdbep   pbe           pbe_n         vdd    vdd   sg13_lv_pmos w=20u   l=0.13u ng=4 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u

* reset drivers
xdrn    rst           reset_high_b  vss    vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xdrp    rst           reset_high_b  vdd    vdd   sg13_lv_pmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xdrbn   rstb          reset_high    vss    vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xdrbp   rstb          reset_high    vdd    vdd   sg13_lv_pmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* release gates, ra = pa or rst
xran1   ra            pab           ran    vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xran2   ran           rstb          vss    vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xrap1   ra            pab           vdd    vdd   sg13_lv_pmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xrap2   ra            rstb          vdd    vdd   sg13_lv_pmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xrbn1   rb            pbb           rbn    vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xrbn2   rbn           rstb          vss    vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xrbp1   rb            pbb           vdd    vdd   sg13_lv_pmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xrbp2   rb            rstb          vdd    vdd   sg13_lv_pmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

*=====================================================================
* Wire loads
*=====================================================================

xwclkb  clkb          vss    cparasitic c=8f
xwchb   clk_high_b    vss    cparasitic c=5f
xwnh    next_high     vss    cparasitic c=5f
xwnhb   next_high_b   vss    cparasitic c=5f
xwrh    reset_high    vss    cparasitic c=5f
xwrhb   reset_high_b  vss    cparasitic c=5f
xwpan   pa_n          vss    cparasitic c=5f
xwpbn   pb_n          vss    cparasitic c=5f
xwpaen  pae_n         vss    cparasitic c=5f
xwpben  pbe_n         vss    cparasitic c=5f

.ends olavex_clkgen
