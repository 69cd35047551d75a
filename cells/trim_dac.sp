* Trim DAC

.subckt trim_dac t0 t1 t2 t3 t4 t5 range trim_p trim_n vdd vss

* Complement the code
Nbar0_n tb0 t0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08 $ drives two 2-fin gates
Nbar0_p tb0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar1_n tb1 t1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar1_p tb1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar2_n tb2 t2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar2_p tb2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar3_n tb3 t3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar3_p tb3 t3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar4_n tb4 t4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar4_p tb4 t4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar5_n tb5 t5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nbar5_p tb5 t5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nrange_bar_n fine range vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Nrange_bar_p fine range vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08

* P ladder, R-2R from the drivers
* The p ladder carries the offset-binary code and ends in a 2R leg to vss. The n
* ladder carries its complement and ends in a 2R leg to vdd, which takes out the
* half step that a complemented code would leave at code 0.
Nlegp0_n drive_p0 tb0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ 2.7 kohm on, 7 % of a leg, taken out of the leg resistor
Nlegp0_p drive_p0 tb0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07 $ 2.4 kohm on, matches the NMOS
Nlegp1_n drive_p1 tb1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegp1_p drive_p1 tb1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nlegp2_n drive_p2 tb2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegp2_p drive_p2 tb2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nlegp3_n drive_p3 tb3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegp3_p drive_p3 tb3 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nlegp4_n drive_p4 tb4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegp4_p drive_p4 tb4 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nlegp5_n drive_p5 t5 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegp5_p drive_p5 t5 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Rleg_p0 drive_p0 ladder_p0 {37.5k*res_scale} $ 40k leg less the driver
Rleg_p1 drive_p1 ladder_p1 {37.5k*res_scale}
Rleg_p2 drive_p2 ladder_p2 {37.5k*res_scale}
Rleg_p3 drive_p3 ladder_p3 {37.5k*res_scale}
Rleg_p4 drive_p4 ladder_p4 {37.5k*res_scale}
Rleg_p5 drive_p5 ladder_p5 {37.5k*res_scale}
Rser_p0 ladder_p0 ladder_p1 {20k*res_scale}
Rser_p1 ladder_p1 ladder_p2 {20k*res_scale}
Rser_p2 ladder_p2 ladder_p3 {20k*res_scale}
Rser_p3 ladder_p3 ladder_p4 {20k*res_scale}
Rser_p4 ladder_p4 ladder_p5 {20k*res_scale}
Nend_p end_p vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ same on-resistance as a leg driver
Rend_p end_p ladder_p0 {37.5k*res_scale}

* N ladder, R-2R from the drivers
Nlegn0_n drive_n0 t0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ 2.7 kohm on, 7 % of a leg, taken out of the leg resistor
Nlegn0_p drive_n0 t0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07 $ 2.4 kohm on, matches the NMOS
Nlegn1_n drive_n1 t1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegn1_p drive_n1 t1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nlegn2_n drive_n2 t2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegn2_p drive_n2 t2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nlegn3_n drive_n3 t3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegn3_p drive_n3 t3 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nlegn4_n drive_n4 t4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegn4_p drive_n4 t4 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nlegn5_n drive_n5 tb5 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlegn5_p drive_n5 tb5 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Rleg_n0 drive_n0 ladder_n0 {37.5k*res_scale}
Rleg_n1 drive_n1 ladder_n1 {37.5k*res_scale}
Rleg_n2 drive_n2 ladder_n2 {37.5k*res_scale}
Rleg_n3 drive_n3 ladder_n3 {37.5k*res_scale}
Rleg_n4 drive_n4 ladder_n4 {37.5k*res_scale}
Rleg_n5 drive_n5 ladder_n5 {37.5k*res_scale}
Rser_n0 ladder_n0 ladder_n1 {20k*res_scale}
Rser_n1 ladder_n1 ladder_n2 {20k*res_scale}
Rser_n2 ladder_n2 ladder_n3 {20k*res_scale}
Rser_n3 ladder_n3 ladder_n4 {20k*res_scale}
Rser_n4 ladder_n4 ladder_n5 {20k*res_scale}
Nend_n end_n vss vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Rend_n end_n ladder_n0 {37.5k*res_scale}

* Scale and centre each ladder on the slicer input common mode
* Ra against the rail resistors passes 0.128 of the ladder swing in the fine range and
* 0.537 in the coarse range, centred at 0.677 vdd, the input common mode at tt.
Rscale_p ladder_p5 trim_p {30k*res_scale} $ 50k with the ladder's own 20k
Rtop_p vdd trim_p {65.8k*res_scale}
Rbottom_p trim_p vss {495k*res_scale}
Nfine_top_p top_p range vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ 1.8 kohm on, taken out of Rfine_top
Rfine_top_p top_p trim_p {10.7k*res_scale}
Nfine_bottom_p bottom_p fine vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07 $ 2.7 kohm on, taken out of Rfine_bottom
Rfine_bottom_p trim_p bottom_p {23.4k*res_scale}
Chold_p trim_p vss {50f*cap_scale} $ absorbs the trim pair's kickback

Rscale_n ladder_n5 trim_n {30k*res_scale} $ 50k with the ladder's own 20k
Rtop_n vdd trim_n {65.8k*res_scale}
Rbottom_n trim_n vss {495k*res_scale}
Nfine_top_n top_n range vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Rfine_top_n top_n trim_n {10.7k*res_scale}
Nfine_bottom_n bottom_n fine vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Rfine_bottom_n trim_n bottom_n {23.4k*res_scale}
Chold_n trim_n vss {50f*cap_scale} $ absorbs the trim pair's kickback

* Wire loads
Cw_tb0 tb0 vss {0.15f*wire_scale}
Cw_tb1 tb1 vss {0.15f*wire_scale}
Cw_tb2 tb2 vss {0.15f*wire_scale}
Cw_tb3 tb3 vss {0.15f*wire_scale}
Cw_tb4 tb4 vss {0.15f*wire_scale}
Cw_tb5 tb5 vss {0.15f*wire_scale}
Cw_fine fine vss {0.15f*wire_scale}
Cw_drive_p0 drive_p0 vss {0.15f*wire_scale}
Cw_drive_p1 drive_p1 vss {0.15f*wire_scale}
Cw_drive_p2 drive_p2 vss {0.15f*wire_scale}
Cw_drive_p3 drive_p3 vss {0.15f*wire_scale}
Cw_drive_p4 drive_p4 vss {0.15f*wire_scale}
Cw_drive_p5 drive_p5 vss {0.15f*wire_scale}
Cw_ladder_p0 ladder_p0 vss {0.15f*wire_scale}
Cw_ladder_p1 ladder_p1 vss {0.15f*wire_scale}
Cw_ladder_p2 ladder_p2 vss {0.15f*wire_scale}
Cw_ladder_p3 ladder_p3 vss {0.15f*wire_scale}
Cw_ladder_p4 ladder_p4 vss {0.15f*wire_scale}
Cw_ladder_p5 ladder_p5 vss {0.15f*wire_scale}
Cw_end_p end_p vss {0.15f*wire_scale}
Cw_top_p top_p vss {0.15f*wire_scale}
Cw_bottom_p bottom_p vss {0.15f*wire_scale}
Cw_drive_n0 drive_n0 vss {0.15f*wire_scale}
Cw_drive_n1 drive_n1 vss {0.15f*wire_scale}
Cw_drive_n2 drive_n2 vss {0.15f*wire_scale}
Cw_drive_n3 drive_n3 vss {0.15f*wire_scale}
Cw_drive_n4 drive_n4 vss {0.15f*wire_scale}
Cw_drive_n5 drive_n5 vss {0.15f*wire_scale}
Cw_ladder_n0 ladder_n0 vss {0.15f*wire_scale}
Cw_ladder_n1 ladder_n1 vss {0.15f*wire_scale}
Cw_ladder_n2 ladder_n2 vss {0.15f*wire_scale}
Cw_ladder_n3 ladder_n3 vss {0.15f*wire_scale}
Cw_ladder_n4 ladder_n4 vss {0.15f*wire_scale}
Cw_ladder_n5 ladder_n5 vss {0.15f*wire_scale}
Cw_end_n end_n vss {0.15f*wire_scale}
Cw_top_n top_n vss {0.15f*wire_scale}
Cw_bottom_n bottom_n vss {0.15f*wire_scale}

.ends trim_dac
