**********************************************************************
* olavex_clkgen.spice : path phases, early phases and reset sync
**********************************************************************
.subckt olavex_clkgen clk rst_n pa pab pb pbb pae pbe ra rb rst rstb sel vdd vddd vss

*=====================================================================
* Clock and reset inputs
*=====================================================================

* clock input
* The pin swings to vddd and feeds a vdd inverter directly. With vddd 0.24 V
* below vdd the p-device then leaks a little while clk is high, which costs
* less than a cross-coupled level shifter on the clock path.
xci1n     clock_b         clk             vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xci1p     clock_b         clk             vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xci2n     clock           clock_b         vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xci2p     clock           clock_b         vdd             vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* flop clock
* The flops switch two stages after the cut gates see the clock, so the
* master's next state is never read while it changes.
xcf1n     flop_clock_b    clock           vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcf1p     flop_clock_b    clock           vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcf2n     flop_clock      flop_clock_b    vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcf2p     flop_clock      flop_clock_b    vdd             vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset request, clears both synchroniser flops at once
xrqn      reset_request   rst_n           vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrqp      reset_request   rst_n           vdd             vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrqbn     reset_clear     reset_request   vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrqbp     reset_clear     reset_request   vdd             vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*=====================================================================
* Reset synchroniser
*=====================================================================

* first flop, data tied high
* Static latches: a transmission gate in, a gate forward and a clocked
* inverter back, so no node is held by a ratioed keeper.
xs1in     vdd             flop_clock_b    sync1_master    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1ip     vdd             flop_clock      sync1_master    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1mna    sync1_master_b  sync1_master    s1m_m           vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1mnb    s1m_m           reset_clear     vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1mpa    sync1_master_b  sync1_master    vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1mpb    sync1_master_b  reset_clear     vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1mkn1   sync1_master    flop_clock      s1mk_n          vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ feedback, smallest
xs1mkn2   s1mk_n          sync1_master_b  vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1mkp1   sync1_master    flop_clock_b    s1mk_p          vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1mkp2   s1mk_p          sync1_master_b  vdd             vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1on     sync1_master_b  flop_clock      sync1_slave     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1op     sync1_master_b  flop_clock_b    sync1_slave     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1sna    sync1           sync1_slave     vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1snb    sync1           reset_request   vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1spa    sync1           sync1_slave     s1s_m           vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1spb    s1s_m           reset_request   vdd             vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1skn1   sync1_slave     flop_clock_b    s1sk_n          vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1skn2   s1sk_n          sync1           vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1skp1   sync1_slave     flop_clock      s1sk_p          vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1skp2   s1sk_p          sync1           vdd             vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second flop
xs2in     sync1           flop_clock_b    sync2_master    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2ip     sync1           flop_clock      sync2_master    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2mna    sync2_master_b  sync2_master    s2m_m           vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2mnb    s2m_m           reset_clear     vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2mpa    sync2_master_b  sync2_master    vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2mpb    sync2_master_b  reset_clear     vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2mkn1   sync2_master    flop_clock      s2mk_n          vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ feedback, smallest
xs2mkn2   s2mk_n          sync2_master_b  vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2mkp1   sync2_master    flop_clock_b    s2mk_p          vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2mkp2   s2mk_p          sync2_master_b  vdd             vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2on     sync2_master_b  flop_clock      sync2_slave     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2op     sync2_master_b  flop_clock_b    sync2_slave     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2sna    sync2           sync2_slave     vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2snb    sync2           reset_request   vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2spa    sync2           sync2_slave     s2s_m           vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2spb    s2s_m           reset_request   vdd             vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2skn1   sync2_slave     flop_clock_b    s2sk_n          vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2skn2   s2sk_n          sync2           vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2skp1   sync2_slave     flop_clock      s2sk_p          vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2skp2   s2sk_p          sync2           vdd             vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* internal reset and run
xrr1n     reset_int       sync2           vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrr1p     reset_int       sync2           vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrr2n     run             reset_int       vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrr2p     run             reset_int       vdd             vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*=====================================================================
* Divider
*=====================================================================

* divide by two, held at phase a in reset
* The flop samples the hold at the edge that releases rst, so the first
* phase after every release is pa. next_b and next_a hold the coming phase
* from the falling clock edge on.
xdnna     divider_next    state           vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdnnb     divider_next    reset_int       vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdnpa     divider_next    state           dn_m            vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnpb     dn_m            reset_int       vdd             vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdvin     divider_next    flop_clock_b    next_b          vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdvip     divider_next    flop_clock      next_b          vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdvmn     next_a          next_b          vss             vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdvmp     next_a          next_b          vdd             vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdvmkn1   next_b          flop_clock      dvmk_n          vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ feedback, smallest
xdvmkn2   dvmk_n          next_a          vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdvmkp1   next_b          flop_clock_b    dvmk_p          vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdvmkp2   dvmk_p          next_a          vdd             vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdvon     next_a          flop_clock      divider_slave   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdvop     next_a          flop_clock_b    divider_slave   vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdvsn     state           divider_slave   vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdvsp     state           divider_slave   vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdvskn1   divider_slave   flop_clock_b    dvsk_n          vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdvskn2   dvsk_n          state           vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdvskp1   divider_slave   flop_clock      dvsk_p          vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdvskp2   dvsk_p          state           vdd             vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* present phase
xsan      state_a         state           vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsap      state_a         state           vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbn      state_b         state_a         vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp      state_b         state_a         vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*=====================================================================
* Delays
*=====================================================================

* late phase, ends pa and pb behind the early phases
xla1n     la1             state           vss             vss  sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the early lead
xla1p     la1             state           vdd             vdd  sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the early lead
xla2n     la2             la1             vss             vss  sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the early lead
xla2p     la2             la1             vdd             vdd  sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the early lead
xla3n     late_a          la2             vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xla3p     late_a          la2             vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb1n     lb1             state_a         vss             vss  sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the early lead
xlb1p     lb1             state_a         vdd             vdd  sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the early lead
xlb2n     lb2             lb1             vss             vss  sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the early lead
xlb2p     lb2             lb1             vdd             vdd  sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the early lead
xlb3n     late_b          lb2             vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlb3p     late_b          lb2             vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* non-overlap, from the release and phase ports themselves
* A phase starts only after the other phase's release has been low for
* the gap, and an early phase after the other phase itself has been low.
xga1n     ga1             ra              vss             vss  sg13_lv_nmos w=0.5u l=2.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the gap
xga1p     ga1             ra              vdd             vdd  sg13_lv_pmos w=1u l=2.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the gap
xga2n     ga2             ga1             vss             vss  sg13_lv_nmos w=0.5u l=2.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the gap
xga2p     ga2             ga1             vdd             vdd  sg13_lv_pmos w=1u l=2.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the gap
xga3n     ra_off          ga2             vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xga3p     ra_off          ga2             vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgb1n     gb1             rb              vss             vss  sg13_lv_nmos w=0.5u l=2.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the gap
xgb1p     gb1             rb              vdd             vdd  sg13_lv_pmos w=1u l=2.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the gap
xgb2n     gb2             gb1             vss             vss  sg13_lv_nmos w=0.5u l=2.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the gap
xgb2p     gb2             gb1             vdd             vdd  sg13_lv_pmos w=1u l=2.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the gap
xgb3n     rb_off          gb2             vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgb3p     rb_off          gb2             vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgpa1n    gpa1            pa              vss             vss  sg13_lv_nmos w=0.5u l=2.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the gap
xgpa1p    gpa1            pa              vdd             vdd  sg13_lv_pmos w=1u l=2.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the gap
xgpa2n    gpa2            gpa1            vss             vss  sg13_lv_nmos w=0.5u l=2.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the gap
xgpa2p    gpa2            gpa1            vdd             vdd  sg13_lv_pmos w=1u l=2.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the gap
xgpa3n    pa_off          gpa2            vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgpa3p    pa_off          gpa2            vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgpb1n    gpb1            pb              vss             vss  sg13_lv_nmos w=0.5u l=2.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the gap
xgpb1p    gpb1            pb              vdd             vdd  sg13_lv_pmos w=1u l=2.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the gap
xgpb2n    gpb2            gpb1            vss             vss  sg13_lv_nmos w=0.5u l=2.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel sets the gap
xgpb2p    gpb2            gpb1            vdd             vdd  sg13_lv_pmos w=1u l=2.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel sets the gap
xgpb3n    pb_off          gpb2            vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgpb3p    pb_off          gpb2            vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*=====================================================================
* Early phases
*=====================================================================

* sampling cuts, straight from the clock
xkana     cut_a           clock           ka_m            vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkanb     ka_m            next_b          vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkapa     cut_a           clock           vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkapb     cut_a           next_b          vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkbna     cut_b           clock           kb_m            vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkbnb     kb_m            next_a          vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkbpa     cut_b           clock           vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkbpb     cut_b           next_a          vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* early phase gates, pae = rst or (cut_a and a and pb off)
* Both early paths use the same devices in the same order, so the two
* sampling edges match.
xeana     pae_x           cut_a           ea_m1           vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeanb     ea_m1           state_a         ea_m2           vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeanc     ea_m2           pb_off          vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeand     pae_x           reset_int       vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeapa     pae_x           cut_a           ea_pm           vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeapb     pae_x           state_a         ea_pm           vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeapc     pae_x           pb_off          ea_pm           vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeapd     ea_pm           reset_int       vdd             vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xebna     pbe_x           cut_b           eb_m1           vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xebnb     eb_m1           state_b         eb_m2           vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xebnc     eb_m2           pa_off          vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xebnd     pbe_x           reset_int       vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xebpa     pbe_x           cut_b           eb_pm           vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xebpb     pbe_x           state_b         eb_pm           vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xebpc     pbe_x           pa_off          eb_pm           vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xebpd     eb_pm           reset_int       vdd             vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xea1n     pae_y           pae_x           vss             vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xea1p     pae_y           pae_x           vdd             vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xea2n     pae_z           pae_y           vss             vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xea2p     pae_z           pae_y           vdd             vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xeadn     pae             pae_z           vss             vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  $ sharp sampling edge
xeadp     pae             pae_z           vdd             vdd  sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xeb1n     pbe_y           pbe_x           vss             vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xeb1p     pbe_y           pbe_x           vdd             vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xeb2n     pbe_z           pbe_y           vss             vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xeb2p     pbe_z           pbe_y           vdd             vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xebdn     pbe             pbe_z           vss             vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  $ sharp sampling edge
xebdp     pbe             pbe_z           vdd             vdd  sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=4.08p ps=26.04u pd=26.04u

*=====================================================================
* Phases
*=====================================================================

* phase gates, pa = late a and rb off and run
xpgana    pa_x            late_a          pga_m1          vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpganb    pga_m1          rb_off          pga_m2          vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpganc    pga_m2          run             vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgapa    pa_x            late_a          vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgapb    pa_x            rb_off          vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgapc    pa_x            run             vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa1n     pa_y            pa_x            vss             vss  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpa1p     pa_y            pa_x            vdd             vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpa2n     pa_z            pa_y            vss             vss  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xpa2p     pa_z            pa_y            vdd             vdd  sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xpa3n     pab_y           pa_z            vss             vss  sg13_lv_nmos w=30u l=0.13u ng=4 as=7.65p ad=7.65p ps=47.04u pd=47.04u
xpa3p     pab_y           pa_z            vdd             vdd  sg13_lv_pmos w=60u l=0.13u ng=8 as=12.75p ad=12.75p ps=78.4u pd=78.4u
xpadn     pa              pa_z            vss             vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u  $ 0.45 pF, edge near pab's
xpadp     pa              pa_z            vdd             vdd  sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=3.06p ps=20.04u pd=20.04u
xpabdn    pab             pab_y           vss             vss  sg13_lv_nmos w=80u l=0.13u ng=16 as=15.3p ad=15.3p ps=96.12u pd=96.12u  $ 9.5 pF in 0.5 ns
xpabdp    pab             pab_y           vdd             vdd  sg13_lv_pmos w=160u l=0.13u ng=32 as=28.9p ad=28.9p ps=181.56u pd=181.56u
xpgbna    pb_x            late_b          pgb_m1          vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgbnb    pgb_m1          ra_off          pgb_m2          vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgbnc    pgb_m2          run             vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgbpa    pb_x            late_b          vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgbpb    pb_x            ra_off          vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgbpc    pb_x            run             vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb1n     pb_y            pb_x            vss             vss  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb1p     pb_y            pb_x            vdd             vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpb2n     pb_z            pb_y            vss             vss  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xpb2p     pb_z            pb_y            vdd             vdd  sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xpb3n     pbb_y           pb_z            vss             vss  sg13_lv_nmos w=30u l=0.13u ng=4 as=7.65p ad=7.65p ps=47.04u pd=47.04u
xpb3p     pbb_y           pb_z            vdd             vdd  sg13_lv_pmos w=60u l=0.13u ng=8 as=12.75p ad=12.75p ps=78.4u pd=78.4u
xpbdn     pb              pb_z            vss             vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u  $ 0.45 pF, edge near pab's
xpbdp     pb              pb_z            vdd             vdd  sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=3.06p ps=20.04u pd=20.04u
xpbbdn    pbb             pbb_y           vss             vss  sg13_lv_nmos w=80u l=0.13u ng=16 as=15.3p ad=15.3p ps=96.12u pd=96.12u  $ 9.5 pF in 0.5 ns
xpbbdp    pbb             pbb_y           vdd             vdd  sg13_lv_pmos w=160u l=0.13u ng=32 as=28.9p ad=28.9p ps=181.56u pd=181.56u

*=====================================================================
* Releases, reset and select
*=====================================================================

* releases, ra = pa or rst
xrlana    ra_x            pa              vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrlanb    ra_x            reset_int       vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrlapa    ra_x            pa              rla_m           vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrlapb    rla_m           reset_int       vdd             vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrladn    ra              ra_x            vss             vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrladp    ra              ra_x            vdd             vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrlbna    rb_x            pb              vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrlbnb    rb_x            reset_int       vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrlbpa    rb_x            pb              rlb_m           vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrlbpb    rlb_m           reset_int       vdd             vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrlbdn    rb              rb_x            vss             vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrlbdp    rb              rb_x            vdd             vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* reset drivers
xrsdn     rst             run             vss             vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsdp     rst             run             vdd             vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrsbdn    rstb            reset_int       vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsbdp    rstb            reset_int       vdd             vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* select, high in phase b and in reset
xslna     sel_x           state           vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xslnb     sel_x           reset_int       vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xslpa     sel_x           state           sl_m            vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xslpb     sl_m            reset_int       vdd             vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsldn     sel             sel_x           vss             vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsldp     sel             sel_x           vdd             vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*=====================================================================
* Wire loads
*=====================================================================

xwclock        clock           vss             cparasitic c=12f
xwflop_clock   flop_clock      vss             cparasitic c=10f
xwflop_clock_b flop_clock_b    vss             cparasitic c=8f
xwreset_int    reset_int       vss             cparasitic c=10f
xwrun          run             vss             cparasitic c=8f
xwstate        state           vss             cparasitic c=6f
xwcut_a        cut_a           vss             cparasitic c=3f
xwcut_b        cut_b           vss             cparasitic c=3f
xwpa_z         pa_z            vss             cparasitic c=15f
xwpb_z         pb_z            vss             cparasitic c=15f
xwpab_y        pab_y           vss             cparasitic c=30f
xwpbb_y        pbb_y           vss             cparasitic c=30f
xwpae_z        pae_z           vss             cparasitic c=5f
xwpbe_z        pbe_z           vss             cparasitic c=5f

.ends olavex_clkgen
