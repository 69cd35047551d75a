* Path offset DAC
.subckt path_dac p0 p1 p2 p3 p4 p5 p6 p7 out_p out_n vdd vss

* buffer the code bits at the cascode level
* The switch gates swing to vcas, not vdd, so every on switch stays saturated and
* keeps the large sink drains off the outputs. From vdd they sat in triode and
* loaded each output with 1.1 kohm at 8 GHz.
Nbar0_n bar0 p0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08 $ static, drives one switch gate
Nbar0_p bar0 p0 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non0_n on0 bar0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non0_p on0 bar0 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar1_n bar1 p1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar1_p bar1 p1 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non1_n on1 bar1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non1_p on1 bar1 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar2_n bar2 p2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar2_p bar2 p2 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non2_n on2 bar2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non2_p on2 bar2 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar3_n bar3 p3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar3_p bar3 p3 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non3_n on3 bar3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non3_p on3 bar3 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar4_n bar4 p4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar4_p bar4 p4 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non4_n on4 bar4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non4_p on4 bar4 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar5_n bar5 p5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar5_p bar5 p5 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non5_n on5 bar5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non5_p on5 bar5 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar6_n bar6 p6 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar6_p bar6 p6 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non6_n on6 bar6 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non6_p on6 bar6 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar7_n bar7 p7 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar7_p bar7 p7 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non7_n on7 bar7 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Non7_p on7 bar7 vcas vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08

* reference, a threshold over a resistor
* The current falls with temperature about as fast as the CTLE tails'
* transconductance, whose current mismatch is the largest path offset, so a
* path code set at one temperature still cancels it at another.
Nsense sense_drain vref vss vss nmos_lvt l=20n nfin=24 asej=2.2032e-14 adej=2.2032e-14 psej=1.632e-06 pdej=1.632e-06 $ 0.32 uA per fin at tt, where its gate drop falls fast enough to take the step at the slicer down 24 % from 0 to 100 C at ss
Nfollow pgate sense_drain vref vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06 $ closes the loop through Rsense
Rsense vref vss {28k*res_scale} $ 7.7 uA at tt
Cref pgate vdd {100f*cap_scale} $ slows the loop, so it starts without a step while the supply ramps at power-up
Rmirror_a vdd mirror_a {23k*res_scale} $ 0.18 V at tt, so a 10 mV threshold step moves a copy by about 5 %
Rmirror_b vdd mirror_b {23k*res_scale}
Nmirror_a sense_drain pgate mirror_a vdd pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=8.704e-06 pdej=8.704e-06 $ 60 nA per fin, weak inversion
Nmirror_b pgate pgate mirror_b vdd pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=8.704e-06 pdej=8.704e-06

* start-up
* Pulls pgate down while vref sits at 0 V, and turns off once the loop runs.
Rstart vdd start {2000k*res_scale} $ 0.35 uA, small against the pull-down
Nstart_off start vref vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06 $ holds start near 0 V at the running vref
Nstart pgate start vref vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07

* sink bias, eight unit currents
* Every sink carries the same 0.10 V on its source resistor as this diode at tt,
* so the bits copy the reference by resistor ratio and a threshold mismatch
* moves a bit by about 7.6 % per 10 mV instead of 37 %. A larger drop matched
* better but left the switches too little drain voltage, and their output
* conductance then loaded the CTLE with a slow tail.
Rmirror_ref vdd mirror_ref {23k*res_scale}
Nmirror_ref nbias pgate mirror_ref vdd pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=8.704e-06 pdej=8.704e-06 $ copies the reference 1:1
Nref nbias nbias ref_source vss nmos_lvt l=20n nfin=1536 asej=1.41e-12 adej=1.41e-12 psej=0.0001044 pdej=0.0001044 $ eight units at the unit density, 5 nA per fin
Rref_source ref_source vss {13.5k*res_scale} $ eight units of 108k

* cascode level for the switch gates
* vcas is one rvt gate drop above a replica of the reference diode. The replica
* takes its own copy of the reference, so the tails follow nbias over the
* corners, and the small current from Rcas only biases the gate drop.
Rmirror_cas vdd mirror_cas {23k*res_scale}
Nmirror_cas cas_replica pgate mirror_cas vdd pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=8.704e-06 pdej=8.704e-06 $ copies the reference 1:1
Ncas_replica cas_replica cas_replica cas_source vss nmos_lvt l=20n nfin=1536 asej=1.41e-12 adej=1.41e-12 psej=0.0001044 pdej=0.0001044 $ copy of the reference diode
Rcas_source cas_source vss {13.5k*res_scale}
Rcas vdd vcas {60k*res_scale} $ about 2 uA, which keeps every sink at least 0.10 V of drain at ss 100 C
Ncas vcas vcas cas_replica vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08 $ rvt at 2 uA gives the drop of the slvt switches at 7.7 uA plus about 40 mV
Ccas vcas vss {100f*cap_scale} $ holds the switch gates against the outputs' swing

* unit sinks, 192 fins and 108k per unit
* 192 fins give 2.2 mV sigma of threshold, 1.7 % of a unit current. The
* switches' thresholds move each sink through its drain voltage and add about
* as much again, so the major carry keeps 0.31 LSB sigma at tt and 0.43 at
* ss 100 C, where the largest sink has the least drain voltage.
Nsink0 tail0 nbias source0 vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.306e-05 pdej=1.306e-05 $ one unit, 0.96 uA at tt
Rsource0 source0 vss {108k*res_scale}
Nsink1 tail1 nbias source1 vss nmos_lvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.611e-05 pdej=2.611e-05
Rsource1 source1 vss {54k*res_scale}
Nsink2 tail2 nbias source2 vss nmos_lvt l=20n nfin=768 asej=7.05e-13 adej=7.05e-13 psej=5.222e-05 pdej=5.222e-05
Rsource2 source2 vss {27k*res_scale}
Nsink3 tail3 nbias source3 vss nmos_lvt l=20n nfin=1536 asej=1.41e-12 adej=1.41e-12 psej=0.0001044 pdej=0.0001044
Rsource3 source3 vss {13.5k*res_scale}
Nsink4 tail4 nbias source4 vss nmos_lvt l=20n nfin=3072 asej=2.82e-12 adej=2.82e-12 psej=0.0002089 pdej=0.0002089
Rsource4 source4 vss {6.75k*res_scale}
Nsink5 tail5 nbias source5 vss nmos_lvt l=20n nfin=6144 asej=5.64e-12 adej=5.64e-12 psej=0.0004178 pdej=0.0004178
Rsource5 source5 vss {3.375k*res_scale}
Nsink6 tail6 nbias source6 vss nmos_lvt l=20n nfin=12288 asej=1.128e-11 adej=1.128e-11 psej=0.0008356 pdej=0.0008356
Rsource6 source6 vss {1.6875k*res_scale}
Nsink7 tail7 nbias source7 vss nmos_lvt l=20n nfin=24576 asej=2.256e-11 adej=2.256e-11 psej=0.001671 pdej=0.001671
Rsource7 source7 vss {0.84375k*res_scale}

* half-step sink, one unit held on out_p
* It takes out the half step that offset binary leaves at code 0.
Nsink_half tail_half nbias source_half vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.306e-05 pdej=1.306e-05
Rsource_half source_half vss {108k*res_scale}

* steering pairs
* A set bit sinks from out_n and raises out_p - out_n. The sign bit p7 steers
* the other way, so code 0 splits the current evenly. The saturated switches
* cascode the sinks, so only their drains load the outputs.
Nsteer0_n out_n on0 tail0 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08 $ least drain on the outputs
Nsteer0_p out_p bar0 tail0 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nsteer1_n out_n on1 tail1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nsteer1_p out_p bar1 tail1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nsteer2_n out_n on2 tail2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nsteer2_p out_p bar2 tail2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nsteer3_n out_n on3 tail3 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08 $ 7.7 uA on one fin
Nsteer3_p out_p bar3 tail3 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nsteer4_n out_n on4 tail4 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ 7.7 uA per fin from here up, the same density and tail voltage on every large bit
Nsteer4_p out_p bar4 tail4 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nsteer5_n out_n on5 tail5 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nsteer5_p out_p bar5 tail5 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nsteer6_n out_n on6 tail6 vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07
Nsteer6_p out_p bar6 tail6 vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07
Nsteer7_n out_n bar7 tail7 vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06
Nsteer7_p out_p on7 tail7 vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06
Nsteer_half_p out_p vcas tail_half vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nsteer_half_n out_n vss tail_half vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08 $ never on, matches the drain load of out_p

* common-mode return, half the sink current into each output
* The PMOS sources give back the 128 units that each output loses on average,
* so the amplifier's input common mode stays where the CTLE sets it.
Nreturn pbias nbias return_source vss nmos_lvt l=20n nfin=6144 asej=5.64e-12 adej=5.64e-12 psej=0.0004178 pdej=0.0004178 $ 32 units, 31 uA at tt
Rreturn_source return_source vss {3.375k*res_scale}
Rpref_source vdd pref_source {1.25k*res_scale} $ 39 mV at 31 uA, leaves the sources 0.17 V across them at ss 100 C
Npref pbias pbias pref_source vdd pmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06 $ 1.9 uA per fin, weak inversion for a small saturation voltage
Rpsource_p vdd psource_p {312*res_scale}
Rpsource_n vdd psource_n {312*res_scale}
Npsource_p out_p pbias psource_p vdd pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=4.352e-06 pdej=4.352e-06 $ four times the reference, 123 uA at tt
Npsource_n out_n pbias psource_n vdd pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=4.352e-06 pdej=4.352e-06

* wire loads
Cw_bar0 bar0 vss {0.15f*wire_scale}
Cw_bar1 bar1 vss {0.15f*wire_scale}
Cw_bar2 bar2 vss {0.15f*wire_scale}
Cw_bar3 bar3 vss {0.15f*wire_scale}
Cw_bar4 bar4 vss {0.15f*wire_scale}
Cw_bar5 bar5 vss {0.15f*wire_scale}
Cw_bar6 bar6 vss {0.15f*wire_scale}
Cw_bar7 bar7 vss {0.15f*wire_scale}
Cw_on0 on0 vss {0.15f*wire_scale}
Cw_on1 on1 vss {0.15f*wire_scale}
Cw_on2 on2 vss {0.15f*wire_scale}
Cw_on3 on3 vss {0.15f*wire_scale}
Cw_on4 on4 vss {0.15f*wire_scale}
Cw_on5 on5 vss {0.15f*wire_scale}
Cw_on6 on6 vss {0.15f*wire_scale}
Cw_on7 on7 vss {0.15f*wire_scale}
Cw_vcas vcas vss {0.15f*wire_scale}
Cw_cas_replica cas_replica vss {0.15f*wire_scale}
Cw_cas_source cas_source vss {0.15f*wire_scale}
Cw_mirror_cas mirror_cas vss {0.15f*wire_scale}
Cw_nbias nbias vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_sense_drain sense_drain vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_mirror_a mirror_a vss {0.15f*wire_scale}
Cw_mirror_b mirror_b vss {0.15f*wire_scale}
Cw_mirror_ref mirror_ref vss {0.15f*wire_scale}
Cw_start start vss {0.15f*wire_scale}
Cw_ref_source ref_source vss {0.15f*wire_scale}
Cw_tail0 tail0 vss {0.15f*wire_scale}
Cw_tail1 tail1 vss {0.15f*wire_scale}
Cw_tail2 tail2 vss {0.15f*wire_scale}
Cw_tail3 tail3 vss {0.15f*wire_scale}
Cw_tail4 tail4 vss {0.15f*wire_scale}
Cw_tail5 tail5 vss {0.15f*wire_scale}
Cw_tail6 tail6 vss {0.15f*wire_scale}
Cw_tail7 tail7 vss {0.15f*wire_scale}
Cw_tail_half tail_half vss {0.15f*wire_scale}
Cw_source0 source0 vss {0.15f*wire_scale}
Cw_source1 source1 vss {0.15f*wire_scale}
Cw_source2 source2 vss {0.15f*wire_scale}
Cw_source3 source3 vss {0.15f*wire_scale}
Cw_source4 source4 vss {0.15f*wire_scale}
Cw_source5 source5 vss {0.15f*wire_scale}
Cw_source6 source6 vss {0.15f*wire_scale}
Cw_source7 source7 vss {0.15f*wire_scale}
Cw_source_half source_half vss {0.15f*wire_scale}
Cw_pbias pbias vss {0.15f*wire_scale}
Cw_return_source return_source vss {0.15f*wire_scale}
Cw_pref_source pref_source vss {0.15f*wire_scale}
Cw_psource_p psource_p vss {0.15f*wire_scale}
Cw_psource_n psource_n vss {0.15f*wire_scale}

* operating point guesses at code 0
.nodeset v(vcas)=0.6 v(cas_replica)=0.24 v(cas_source)=0.11 v(bar0)=0.6 v(bar1)=0.6 v(bar2)=0.6 v(bar3)=0.6 v(bar4)=0.6 v(bar5)=0.6 v(bar6)=0.6 v(bar7)=0.6
.nodeset v(on0)=0 v(on1)=0 v(on2)=0 v(on3)=0 v(on4)=0 v(on5)=0 v(on6)=0 v(on7)=0
.nodeset v(vref)=0.22 v(sense_drain)=0.45 v(pgate)={vdd-0.37} v(mirror_a)={vdd-0.15} v(mirror_b)={vdd-0.15} v(mirror_ref)={vdd-0.15} v(mirror_cas)={vdd-0.15} v(start)=0.02
.nodeset v(nbias)=0.24 v(ref_source)=0.12 v(return_source)=0.12 v(pbias)={vdd-0.28} v(pref_source)={vdd-0.03}
.nodeset v(psource_p)={vdd-0.03} v(psource_n)={vdd-0.03}
.nodeset v(tail0)=0.3 v(tail1)=0.3 v(tail2)=0.3 v(tail3)=0.3 v(tail4)=0.3 v(tail5)=0.3 v(tail6)=0.3 v(tail7)=0.3 v(tail_half)=0.3
.nodeset v(source0)=0.12 v(source1)=0.12 v(source2)=0.12 v(source3)=0.12 v(source4)=0.12 v(source5)=0.12 v(source6)=0.12 v(source7)=0.12 v(source_half)=0.12
.ends path_dac
