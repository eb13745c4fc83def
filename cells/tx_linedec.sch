v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {half-rate line decode, each output the complement of its line's function in the even or odd slot} -800 -300 0 0 0.4 0.4 {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=e}
C {ipin.sym} -800 100 0 0 {name=p2 lab=o}
C {ipin.sym} -800 200 0 0 {name=p3 lab=po}
C {ipin.sym} -800 300 0 0 {name=p4 lab=pe}
C {opin.sym} -700 400 0 0 {name=p5 lab=data_ev}
C {opin.sym} -700 440 0 0 {name=p6 lab=data_od}
C {opin.sym} -700 480 0 0 {name=p7 lab=rise_ev}
C {opin.sym} -700 520 0 0 {name=p8 lab=rise_od}
C {opin.sym} -700 560 0 0 {name=p9 lab=rise_b_ev}
C {opin.sym} -700 600 0 0 {name=p10 lab=rise_b_od}
C {opin.sym} -700 640 0 0 {name=p11 lab=fall_ev}
C {opin.sym} -700 680 0 0 {name=p12 lab=fall_od}
C {opin.sym} -700 720 0 0 {name=p13 lab=fall_b_ev}
C {opin.sym} -700 760 0 0 {name=p14 lab=fall_b_od}
C {opin.sym} -700 800 0 0 {name=p15 lab=trans_ev}
C {opin.sym} -700 840 0 0 {name=p16 lab=trans_od}
C {opin.sym} -700 880 0 0 {name=p17 lab=trans_b_ev}
C {opin.sym} -700 920 0 0 {name=p18 lab=trans_b_od}
C {opin.sym} -700 1120 0 0 {name=p23 lab=trans_steady_ev}
C {opin.sym} -700 1160 0 0 {name=p24 lab=trans_steady_od}
C {opin.sym} -700 1200 0 0 {name=p25 lab=data_b_ev}
C {opin.sym} -700 1240 0 0 {name=p26 lab=data_b_od}
C {iopin.sym} -800 1320 0 0 {name=p27 lab=vdd}
C {iopin.sym} -800 1360 0 0 {name=p28 lab=vss}
T {the even slot sends e (previous bit po, the one before pe), the odd slot sends o (previous e, the one before po)} -800 -240 0 0 0.2 0.2 {}
T {every gate takes its inputs from the four input buffers, so each line is one gate after them} -800 -210 0 0 0.2 0.2 {}
T {data_ev is e_n, data_od is o_n, data_b_ev is e_t and data_b_od is o_t} -800 -180 0 0 0.2 0.2 {}
T {in every N stack and NOR P stack the latest input (a _t copy, then e_n) sits next to the output} -800 -150 0 0 0.2 0.2 {}
N -800 0 -740 0 {lab=e}
C {capa.sym} -740 30 0 0 {name=Cw_e m=1 value=2f}
C {lab_pin.sym} -740 60 0 1 {name=l_e_1 lab=vss}
N -800 100 -740 100 {lab=o}
C {capa.sym} -740 130 0 0 {name=Cw_o m=1 value=2f}
C {lab_pin.sym} -740 160 0 1 {name=l_o_1 lab=vss}
N -800 200 -740 200 {lab=po}
C {capa.sym} -740 230 0 0 {name=Cw_po m=1 value=2f}
C {lab_pin.sym} -740 260 0 1 {name=l_po_1 lab=vss}
N -800 300 -740 300 {lab=pe}
C {capa.sym} -740 330 0 0 {name=Cw_pe m=1 value=2f}
C {lab_pin.sym} -740 360 0 1 {name=l_pe_1 lab=vss}
T {wire-load estimates} -720 10 0 0 0.15 0.15 {}
T {e_n at 6/3 um, the only gate on e besides route. It drives} -20 -100 0 0 0.15 0.15 {}
T {e_t, the data mux and 10 gate inputs, about FO 4 at slow} -20 -85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_e_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN_e_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -20 100 {lab=e}
C {lab_pin.sym} -20 50 0 0 {name=l_e_n_1 lab=e}
N 20 30 20 70 {lab=data_ev}
N 20 50 120 50 {lab=data_ev}
N 120 50 220 50 {lab=data_ev}
C {lab_pin.sym} 120 50 0 1 {name=l_e_n_2 lab=data_ev}
C {capa.sym} 80 80 0 0 {name=Cw_data_ev m=1 value=2f}
C {lab_pin.sym} 80 110 0 1 {name=l_e_n_3 lab=vss}
N 20 -30 40 -30 {lab=vdd}
N 40 -30 40 0 {lab=vdd}
N 40 0 20 0 {lab=vdd}
C {lab_pin.sym} 40 -30 0 1 {name=l_e_n_4 lab=vdd}
N 20 100 40 100 {lab=vss}
N 40 100 40 130 {lab=vss}
N 40 130 20 130 {lab=vss}
C {lab_pin.sym} 40 130 0 1 {name=l_e_n_5 lab=vss}
T {e_t at 9/4.5 um, about FO 2, because it carries} 220 160 0 0 0.15 0.15 {}
T {the latest input of most lines} 220 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP_e_t l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MN_e_t l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 0 220 100 {lab=data_ev}
N 260 30 260 70 {lab=data_b_ev}
N 260 50 360 50 {lab=data_b_ev}
C {lab_pin.sym} 360 50 0 1 {name=l_e_t_1 lab=data_b_ev}
C {capa.sym} 320 80 0 0 {name=Cw_data_b_ev m=1 value=2f}
C {lab_pin.sym} 320 110 0 1 {name=l_e_t_2 lab=vss}
N 260 -30 280 -30 {lab=vdd}
N 280 -30 280 0 {lab=vdd}
N 280 0 260 0 {lab=vdd}
C {lab_pin.sym} 280 -30 0 1 {name=l_e_t_3 lab=vdd}
N 260 100 280 100 {lab=vss}
N 280 100 280 130 {lab=vss}
N 280 130 260 130 {lab=vss}
C {lab_pin.sym} 280 130 0 1 {name=l_e_t_4 lab=vss}
T {o_n at 4/2 um drives o_t, the data mux} 780 -100 0 0 0.15 0.15 {}
T {and 5 gate inputs, about FO 3} 780 -85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP_o_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN_o_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 0 780 100 {lab=o}
C {lab_pin.sym} 780 50 0 0 {name=l_o_n_1 lab=o}
N 820 30 820 70 {lab=data_od}
N 820 50 920 50 {lab=data_od}
N 920 50 1020 50 {lab=data_od}
C {lab_pin.sym} 920 50 0 1 {name=l_o_n_2 lab=data_od}
C {capa.sym} 880 80 0 0 {name=Cw_data_od m=1 value=2f}
C {lab_pin.sym} 880 110 0 1 {name=l_o_n_3 lab=vss}
N 820 -30 840 -30 {lab=vdd}
N 840 -30 840 0 {lab=vdd}
N 840 0 820 0 {lab=vdd}
C {lab_pin.sym} 840 -30 0 1 {name=l_o_n_4 lab=vdd}
N 820 100 840 100 {lab=vss}
N 840 100 840 130 {lab=vss}
N 840 130 820 130 {lab=vss}
C {lab_pin.sym} 840 130 0 1 {name=l_o_n_5 lab=vss}
T {o_t at 5/2.5 um, about FO 2, for the} 1020 160 0 0 0.15 0.15 {}
T {latest input of the odd lines} 1020 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP_o_t l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MN_o_t l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 0 1020 100 {lab=data_od}
N 1060 30 1060 70 {lab=data_b_od}
N 1060 50 1160 50 {lab=data_b_od}
C {lab_pin.sym} 1160 50 0 1 {name=l_o_t_1 lab=data_b_od}
C {capa.sym} 1120 80 0 0 {name=Cw_data_b_od m=1 value=2f}
C {lab_pin.sym} 1120 110 0 1 {name=l_o_t_2 lab=vss}
N 1060 -30 1080 -30 {lab=vdd}
N 1080 -30 1080 0 {lab=vdd}
N 1080 0 1060 0 {lab=vdd}
C {lab_pin.sym} 1080 -30 0 1 {name=l_o_t_3 lab=vdd}
N 1060 100 1080 100 {lab=vss}
N 1080 100 1080 130 {lab=vss}
N 1080 130 1060 130 {lab=vss}
C {lab_pin.sym} 1080 130 0 1 {name=l_o_t_4 lab=vss}
T {po_n at 4/2 um drives po_t and} 1580 -100 0 0 0.15 0.15 {}
T {6 gate inputs, about FO 3.5} 1580 -85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP_po_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN_po_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 0 1580 100 {lab=po}
C {lab_pin.sym} 1580 50 0 0 {name=l_po_n_1 lab=po}
N 1620 30 1620 70 {lab=po_n}
N 1620 50 1720 50 {lab=po_n}
N 1720 50 1820 50 {lab=po_n}
C {lab_pin.sym} 1720 50 0 1 {name=l_po_n_2 lab=po_n}
C {capa.sym} 1680 80 0 0 {name=Cw_po_n m=1 value=2f}
C {lab_pin.sym} 1680 110 0 1 {name=l_po_n_3 lab=vss}
N 1620 -30 1640 -30 {lab=vdd}
N 1640 -30 1640 0 {lab=vdd}
N 1640 0 1620 0 {lab=vdd}
C {lab_pin.sym} 1640 -30 0 1 {name=l_po_n_4 lab=vdd}
N 1620 100 1640 100 {lab=vss}
N 1640 100 1640 130 {lab=vss}
N 1640 130 1620 130 {lab=vss}
C {lab_pin.sym} 1640 130 0 1 {name=l_po_n_5 lab=vss}
T {po_t at 6/3 um, 6 gate inputs, about FO 1.2} 1820 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 0 0 0 {name=MP_po_t l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 100 0 0 {name=MN_po_t l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 0 1820 100 {lab=po_n}
N 1860 30 1860 70 {lab=po_t}
N 1860 50 1960 50 {lab=po_t}
C {lab_pin.sym} 1960 50 0 1 {name=l_po_t_1 lab=po_t}
C {capa.sym} 1920 80 0 0 {name=Cw_po_t m=1 value=2f}
C {lab_pin.sym} 1920 110 0 1 {name=l_po_t_2 lab=vss}
N 1860 -30 1880 -30 {lab=vdd}
N 1880 -30 1880 0 {lab=vdd}
N 1880 0 1860 0 {lab=vdd}
C {lab_pin.sym} 1880 -30 0 1 {name=l_po_t_3 lab=vdd}
N 1860 100 1880 100 {lab=vss}
N 1880 100 1880 130 {lab=vss}
N 1880 130 1860 130 {lab=vss}
C {lab_pin.sym} 1880 130 0 1 {name=l_po_t_4 lab=vss}
T {pe_n at 1.6/0.8 um drives pe_t and one} 2380 -100 0 0 0.15 0.15 {}
T {class input, about FO 2. pe comes first} 2380 -85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP_pe_n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MN_pe_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 0 2380 100 {lab=pe}
C {lab_pin.sym} 2380 50 0 0 {name=l_pe_n_1 lab=pe}
N 2420 30 2420 70 {lab=pe_n}
N 2420 50 2520 50 {lab=pe_n}
N 2520 50 2620 50 {lab=pe_n}
C {lab_pin.sym} 2520 50 0 1 {name=l_pe_n_2 lab=pe_n}
C {capa.sym} 2480 80 0 0 {name=Cw_pe_n m=1 value=2f}
C {lab_pin.sym} 2480 110 0 1 {name=l_pe_n_3 lab=vss}
N 2420 -30 2440 -30 {lab=vdd}
N 2440 -30 2440 0 {lab=vdd}
N 2440 0 2420 0 {lab=vdd}
C {lab_pin.sym} 2440 -30 0 1 {name=l_pe_n_4 lab=vdd}
N 2420 100 2440 100 {lab=vss}
N 2440 100 2440 130 {lab=vss}
N 2440 130 2420 130 {lab=vss}
C {lab_pin.sym} 2440 130 0 1 {name=l_pe_n_5 lab=vss}
T {pe_t at 2/1 um, one class input, about FO 1, off every critical path} 2620 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=MP_pe_t l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 100 0 0 {name=MN_pe_t l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 0 2620 100 {lab=pe_n}
N 2660 30 2660 70 {lab=pe_t}
N 2660 50 2760 50 {lab=pe_t}
C {lab_pin.sym} 2760 50 0 1 {name=l_pe_t_1 lab=pe_t}
C {capa.sym} 2720 80 0 0 {name=Cw_pe_t m=1 value=2f}
C {lab_pin.sym} 2720 110 0 1 {name=l_pe_t_2 lab=vss}
N 2660 -30 2680 -30 {lab=vdd}
N 2680 -30 2680 0 {lab=vdd}
N 2680 0 2660 0 {lab=vdd}
C {lab_pin.sym} 2680 -30 0 1 {name=l_pe_t_3 lab=vdd}
N 2660 100 2680 100 {lab=vss}
N 2680 100 2680 130 {lab=vss}
N 2680 130 2660 130 {lab=vss}
C {lab_pin.sym} 2680 130 0 1 {name=l_pe_t_4 lab=vss}
T {rise, NAND2 at 0.8 um into the even mux input and 0.6 um into the odd one, about FO 3} -20 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP_rise_ev_e_t l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 400 0 0 {name=MP_rise_ev_po_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN_rise_ev_e_t l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=MN_rise_ev_po_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 400 -20 500 {lab=data_b_ev}
C {lab_pin.sym} -20 450 0 0 {name=l_rise_ev_1 lab=data_b_ev}
C {lab_pin.sym} 120 400 0 0 {name=l_rise_ev_2 lab=po_n}
C {lab_pin.sym} -20 570 0 0 {name=l_rise_ev_3 lab=po_n}
N 20 430 20 470 {lab=rise_ev}
N 160 430 160 450 {lab=rise_ev}
N 20 450 160 450 {lab=rise_ev}
N 160 450 260 450 {lab=rise_ev}
C {lab_pin.sym} 260 450 0 1 {name=l_rise_ev_4 lab=rise_ev}
N 20 530 20 540 {lab=rise_ev_stack}
N 20 370 180 370 {lab=vdd}
N 20 400 40 400 {lab=vdd}
N 40 400 40 370 {lab=vdd}
N 160 400 180 400 {lab=vdd}
N 180 400 180 370 {lab=vdd}
C {lab_pin.sym} 180 370 0 1 {name=l_rise_ev_5 lab=vdd}
N 20 500 40 500 {lab=vss}
N 40 500 40 600 {lab=vss}
N 20 570 40 570 {lab=vss}
N 40 600 20 600 {lab=vss}
C {lab_pin.sym} 40 600 0 1 {name=l_rise_ev_6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP_rise_od_o_t l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 400 0 0 {name=MP_rise_od_e_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN_rise_od_o_t l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 570 0 0 {name=MN_rise_od_e_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 400 780 500 {lab=data_b_od}
C {lab_pin.sym} 780 450 0 0 {name=l_rise_od_1 lab=data_b_od}
C {lab_pin.sym} 920 400 0 0 {name=l_rise_od_2 lab=data_ev}
C {lab_pin.sym} 780 570 0 0 {name=l_rise_od_3 lab=data_ev}
N 820 430 820 470 {lab=rise_od}
N 960 430 960 450 {lab=rise_od}
N 820 450 960 450 {lab=rise_od}
N 960 450 1060 450 {lab=rise_od}
C {lab_pin.sym} 1060 450 0 1 {name=l_rise_od_4 lab=rise_od}
N 820 530 820 540 {lab=rise_od_stack}
N 820 370 980 370 {lab=vdd}
N 820 400 840 400 {lab=vdd}
N 840 400 840 370 {lab=vdd}
N 960 400 980 400 {lab=vdd}
N 980 400 980 370 {lab=vdd}
C {lab_pin.sym} 980 370 0 1 {name=l_rise_od_5 lab=vdd}
N 820 500 840 500 {lab=vss}
N 840 500 840 600 {lab=vss}
N 820 570 840 570 {lab=vss}
N 840 600 820 600 {lab=vss}
C {lab_pin.sym} 840 600 0 1 {name=l_rise_od_6 lab=vss}
T {rise_b, NOR2 with P at 1.6 um and N at 0.4 um into the even mux input,} -20 700 0 0 0.15 0.15 {}
T {1.2 and 0.3 um into the odd one, about FO 3} -20 715 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP_rise_b_ev_e_n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 870 0 0 {name=MP_rise_b_ev_po_t l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 970 0 0 {name=MN_rise_b_ev_po_t l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 970 0 0 {name=MN_rise_b_ev_e_n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l_rise_b_ev_1 lab=data_ev}
N -20 870 -20 970 {lab=po_t}
C {lab_pin.sym} -20 920 0 0 {name=l_rise_b_ev_2 lab=po_t}
C {lab_pin.sym} 120 970 0 0 {name=l_rise_b_ev_3 lab=data_ev}
N 20 830 20 840 {lab=rise_b_ev_stack}
N 20 900 20 940 {lab=rise_b_ev}
N 160 940 160 920 {lab=rise_b_ev}
N 20 920 160 920 {lab=rise_b_ev}
N 160 920 260 920 {lab=rise_b_ev}
C {lab_pin.sym} 260 920 0 1 {name=l_rise_b_ev_4 lab=rise_b_ev}
N 20 770 40 770 {lab=vdd}
N 40 770 40 870 {lab=vdd}
N 20 800 40 800 {lab=vdd}
N 20 870 40 870 {lab=vdd}
C {lab_pin.sym} 40 770 0 1 {name=l_rise_b_ev_5 lab=vdd}
N 20 1000 180 1000 {lab=vss}
N 20 970 40 970 {lab=vss}
N 40 970 40 1000 {lab=vss}
N 160 970 180 970 {lab=vss}
N 180 970 180 1000 {lab=vss}
C {lab_pin.sym} 180 1000 0 1 {name=l_rise_b_ev_6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP_rise_b_od_o_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 870 0 0 {name=MP_rise_b_od_e_t l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 970 0 0 {name=MN_rise_b_od_e_t l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 970 0 0 {name=MN_rise_b_od_o_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l_rise_b_od_1 lab=data_od}
N 780 870 780 970 {lab=data_b_ev}
C {lab_pin.sym} 780 920 0 0 {name=l_rise_b_od_2 lab=data_b_ev}
C {lab_pin.sym} 920 970 0 0 {name=l_rise_b_od_3 lab=data_od}
N 820 830 820 840 {lab=rise_b_od_stack}
N 820 900 820 940 {lab=rise_b_od}
N 960 940 960 920 {lab=rise_b_od}
N 820 920 960 920 {lab=rise_b_od}
N 960 920 1060 920 {lab=rise_b_od}
C {lab_pin.sym} 1060 920 0 1 {name=l_rise_b_od_4 lab=rise_b_od}
N 820 770 840 770 {lab=vdd}
N 840 770 840 870 {lab=vdd}
N 820 800 840 800 {lab=vdd}
N 820 870 840 870 {lab=vdd}
C {lab_pin.sym} 840 770 0 1 {name=l_rise_b_od_5 lab=vdd}
N 820 1000 980 1000 {lab=vss}
N 820 970 840 970 {lab=vss}
N 840 970 840 1000 {lab=vss}
N 960 970 980 970 {lab=vss}
N 980 970 980 1000 {lab=vss}
C {lab_pin.sym} 980 1000 0 1 {name=l_rise_b_od_6 lab=vss}
T {fall, NAND2 sized as the rise row} -20 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP_fall_ev_po_t l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1200 0 0 {name=MP_fall_ev_e_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN_fall_ev_po_t l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1370 0 0 {name=MN_fall_ev_e_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1200 -20 1300 {lab=po_t}
C {lab_pin.sym} -20 1250 0 0 {name=l_fall_ev_1 lab=po_t}
C {lab_pin.sym} 120 1200 0 0 {name=l_fall_ev_2 lab=data_ev}
C {lab_pin.sym} -20 1370 0 0 {name=l_fall_ev_3 lab=data_ev}
N 20 1230 20 1270 {lab=fall_ev}
N 160 1230 160 1250 {lab=fall_ev}
N 20 1250 160 1250 {lab=fall_ev}
N 160 1250 260 1250 {lab=fall_ev}
C {lab_pin.sym} 260 1250 0 1 {name=l_fall_ev_4 lab=fall_ev}
N 20 1330 20 1340 {lab=fall_ev_stack}
N 20 1170 180 1170 {lab=vdd}
N 20 1200 40 1200 {lab=vdd}
N 40 1200 40 1170 {lab=vdd}
N 160 1200 180 1200 {lab=vdd}
N 180 1200 180 1170 {lab=vdd}
C {lab_pin.sym} 180 1170 0 1 {name=l_fall_ev_5 lab=vdd}
N 20 1300 40 1300 {lab=vss}
N 40 1300 40 1400 {lab=vss}
N 20 1370 40 1370 {lab=vss}
N 40 1400 20 1400 {lab=vss}
C {lab_pin.sym} 40 1400 0 1 {name=l_fall_ev_6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MP_fall_od_e_t l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1200 0 0 {name=MP_fall_od_o_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MN_fall_od_e_t l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1370 0 0 {name=MN_fall_od_o_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1200 780 1300 {lab=data_b_ev}
C {lab_pin.sym} 780 1250 0 0 {name=l_fall_od_1 lab=data_b_ev}
C {lab_pin.sym} 920 1200 0 0 {name=l_fall_od_2 lab=data_od}
C {lab_pin.sym} 780 1370 0 0 {name=l_fall_od_3 lab=data_od}
N 820 1230 820 1270 {lab=fall_od}
N 960 1230 960 1250 {lab=fall_od}
N 820 1250 960 1250 {lab=fall_od}
N 960 1250 1060 1250 {lab=fall_od}
C {lab_pin.sym} 1060 1250 0 1 {name=l_fall_od_4 lab=fall_od}
N 820 1330 820 1340 {lab=fall_od_stack}
N 820 1170 980 1170 {lab=vdd}
N 820 1200 840 1200 {lab=vdd}
N 840 1200 840 1170 {lab=vdd}
N 960 1200 980 1200 {lab=vdd}
N 980 1200 980 1170 {lab=vdd}
C {lab_pin.sym} 980 1170 0 1 {name=l_fall_od_5 lab=vdd}
N 820 1300 840 1300 {lab=vss}
N 840 1300 840 1400 {lab=vss}
N 820 1370 840 1370 {lab=vss}
N 840 1400 820 1400 {lab=vss}
C {lab_pin.sym} 840 1400 0 1 {name=l_fall_od_6 lab=vss}
T {fall_b, NOR2 sized as the rise_b row} -20 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP_fall_b_ev_po_n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1670 0 0 {name=MP_fall_b_ev_e_t l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1770 0 0 {name=MN_fall_b_ev_e_t l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1770 0 0 {name=MN_fall_b_ev_po_n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l_fall_b_ev_1 lab=po_n}
N -20 1670 -20 1770 {lab=data_b_ev}
C {lab_pin.sym} -20 1720 0 0 {name=l_fall_b_ev_2 lab=data_b_ev}
C {lab_pin.sym} 120 1770 0 0 {name=l_fall_b_ev_3 lab=po_n}
N 20 1630 20 1640 {lab=fall_b_ev_stack}
N 20 1700 20 1740 {lab=fall_b_ev}
N 160 1740 160 1720 {lab=fall_b_ev}
N 20 1720 160 1720 {lab=fall_b_ev}
N 160 1720 260 1720 {lab=fall_b_ev}
C {lab_pin.sym} 260 1720 0 1 {name=l_fall_b_ev_4 lab=fall_b_ev}
N 20 1570 40 1570 {lab=vdd}
N 40 1570 40 1670 {lab=vdd}
N 20 1600 40 1600 {lab=vdd}
N 20 1670 40 1670 {lab=vdd}
C {lab_pin.sym} 40 1570 0 1 {name=l_fall_b_ev_5 lab=vdd}
N 20 1800 180 1800 {lab=vss}
N 20 1770 40 1770 {lab=vss}
N 40 1770 40 1800 {lab=vss}
N 160 1770 180 1770 {lab=vss}
N 180 1770 180 1800 {lab=vss}
C {lab_pin.sym} 180 1800 0 1 {name=l_fall_b_ev_6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MP_fall_b_od_e_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1670 0 0 {name=MP_fall_b_od_o_t l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1770 0 0 {name=MN_fall_b_od_o_t l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1770 0 0 {name=MN_fall_b_od_e_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l_fall_b_od_1 lab=data_ev}
N 780 1670 780 1770 {lab=data_b_od}
C {lab_pin.sym} 780 1720 0 0 {name=l_fall_b_od_2 lab=data_b_od}
C {lab_pin.sym} 920 1770 0 0 {name=l_fall_b_od_3 lab=data_ev}
N 820 1630 820 1640 {lab=fall_b_od_stack}
N 820 1700 820 1740 {lab=fall_b_od}
N 960 1740 960 1720 {lab=fall_b_od}
N 820 1720 960 1720 {lab=fall_b_od}
N 960 1720 1060 1720 {lab=fall_b_od}
C {lab_pin.sym} 1060 1720 0 1 {name=l_fall_b_od_4 lab=fall_b_od}
N 820 1570 840 1570 {lab=vdd}
N 840 1570 840 1670 {lab=vdd}
N 820 1600 840 1600 {lab=vdd}
N 820 1670 840 1670 {lab=vdd}
C {lab_pin.sym} 840 1570 0 1 {name=l_fall_b_od_5 lab=vdd}
N 820 1800 980 1800 {lab=vss}
N 820 1770 840 1770 {lab=vss}
N 840 1770 840 1800 {lab=vss}
N 960 1770 980 1770 {lab=vss}
N 980 1770 980 1800 {lab=vss}
C {lab_pin.sym} 980 1800 0 1 {name=l_fall_b_od_6 lab=vss}
T {trans, XNOR as AOI22 at 1.2/0.6 um into the even mux input and 0.9/0.45 um into the odd one,} -20 1900 0 0 0.15 0.15 {}
T {about FO 4. Wider AOI22s loaded the buffers more than they gained at slow} -20 1915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP_trans_ev_e_t l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2000 0 0 {name=MP_trans_ev_po_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MP_trans_ev_e_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2080 0 0 {name=MP_trans_ev_po_t l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=MN_trans_ev_e_t l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=MN_trans_ev_po_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2180 0 0 {name=MN_trans_ev_po_t l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2250 0 0 {name=MN_trans_ev_e_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l_trans_ev_1 lab=data_b_ev}
C {lab_pin.sym} 120 2000 0 0 {name=l_trans_ev_2 lab=po_n}
C {lab_pin.sym} -20 2080 0 0 {name=l_trans_ev_3 lab=data_ev}
C {lab_pin.sym} 120 2080 0 0 {name=l_trans_ev_4 lab=po_t}
C {lab_pin.sym} -20 2180 0 0 {name=l_trans_ev_5 lab=data_b_ev}
C {lab_pin.sym} -20 2250 0 0 {name=l_trans_ev_6 lab=po_n}
C {lab_pin.sym} 120 2180 0 0 {name=l_trans_ev_7 lab=po_t}
C {lab_pin.sym} 120 2250 0 0 {name=l_trans_ev_8 lab=data_ev}
N 20 2030 20 2050 {lab=trans_ev_pu}
N 160 2030 160 2050 {lab=trans_ev_pu}
N 20 2040 160 2040 {lab=trans_ev_pu}
N 20 2110 20 2150 {lab=trans_ev}
N 160 2110 160 2150 {lab=trans_ev}
N 20 2130 160 2130 {lab=trans_ev}
N 160 2130 260 2130 {lab=trans_ev}
C {lab_pin.sym} 260 2130 0 1 {name=l_trans_ev_9 lab=trans_ev}
N 20 2210 20 2220 {lab=trans_ev_s1}
N 160 2210 160 2220 {lab=trans_ev_s2}
N 20 1970 180 1970 {lab=vdd}
N 20 2000 40 2000 {lab=vdd}
N 40 2000 40 1970 {lab=vdd}
N 160 2000 180 2000 {lab=vdd}
N 180 2000 180 1970 {lab=vdd}
C {lab_pin.sym} 180 1970 0 1 {name=l_trans_ev_10 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l_trans_ev_11 lab=vdd}
C {lab_pin.sym} 160 2080 0 1 {name=l_trans_ev_12 lab=vdd}
N 20 2280 180 2280 {lab=vss}
N 20 2180 40 2180 {lab=vss}
N 40 2180 40 2280 {lab=vss}
N 20 2250 40 2250 {lab=vss}
N 160 2180 180 2180 {lab=vss}
N 180 2180 180 2280 {lab=vss}
N 160 2250 180 2250 {lab=vss}
C {lab_pin.sym} 180 2280 0 1 {name=l_trans_ev_13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MP_trans_od_o_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2000 0 0 {name=MP_trans_od_e_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=MP_trans_od_o_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2080 0 0 {name=MP_trans_od_e_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2180 0 0 {name=MN_trans_od_o_t l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2250 0 0 {name=MN_trans_od_e_n l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2180 0 0 {name=MN_trans_od_e_t l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2250 0 0 {name=MN_trans_od_o_n l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2000 0 0 {name=l_trans_od_1 lab=data_b_od}
C {lab_pin.sym} 920 2000 0 0 {name=l_trans_od_2 lab=data_ev}
C {lab_pin.sym} 780 2080 0 0 {name=l_trans_od_3 lab=data_od}
C {lab_pin.sym} 920 2080 0 0 {name=l_trans_od_4 lab=data_b_ev}
C {lab_pin.sym} 780 2180 0 0 {name=l_trans_od_5 lab=data_b_od}
C {lab_pin.sym} 780 2250 0 0 {name=l_trans_od_6 lab=data_ev}
C {lab_pin.sym} 920 2180 0 0 {name=l_trans_od_7 lab=data_b_ev}
C {lab_pin.sym} 920 2250 0 0 {name=l_trans_od_8 lab=data_od}
N 820 2030 820 2050 {lab=trans_od_pu}
N 960 2030 960 2050 {lab=trans_od_pu}
N 820 2040 960 2040 {lab=trans_od_pu}
N 820 2110 820 2150 {lab=trans_od}
N 960 2110 960 2150 {lab=trans_od}
N 820 2130 960 2130 {lab=trans_od}
N 960 2130 1060 2130 {lab=trans_od}
C {lab_pin.sym} 1060 2130 0 1 {name=l_trans_od_9 lab=trans_od}
N 820 2210 820 2220 {lab=trans_od_s1}
N 960 2210 960 2220 {lab=trans_od_s2}
N 820 1970 980 1970 {lab=vdd}
N 820 2000 840 2000 {lab=vdd}
N 840 2000 840 1970 {lab=vdd}
N 960 2000 980 2000 {lab=vdd}
N 980 2000 980 1970 {lab=vdd}
C {lab_pin.sym} 980 1970 0 1 {name=l_trans_od_10 lab=vdd}
C {lab_pin.sym} 820 2080 0 1 {name=l_trans_od_11 lab=vdd}
C {lab_pin.sym} 960 2080 0 1 {name=l_trans_od_12 lab=vdd}
N 820 2280 980 2280 {lab=vss}
N 820 2180 840 2180 {lab=vss}
N 840 2180 840 2280 {lab=vss}
N 820 2250 840 2250 {lab=vss}
N 960 2180 980 2180 {lab=vss}
N 980 2180 980 2280 {lab=vss}
N 960 2250 980 2250 {lab=vss}
C {lab_pin.sym} 980 2280 0 1 {name=l_trans_od_13 lab=vss}
T {trans_b, XOR as AOI22 sized as the trans row} -20 2315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP_trans_b_ev_e_t l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2400 0 0 {name=MP_trans_b_ev_po_t l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2480 0 0 {name=MP_trans_b_ev_e_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2480 0 0 {name=MP_trans_b_ev_po_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2580 0 0 {name=MN_trans_b_ev_e_t l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2650 0 0 {name=MN_trans_b_ev_po_t l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2580 0 0 {name=MN_trans_b_ev_e_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2650 0 0 {name=MN_trans_b_ev_po_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l_trans_b_ev_1 lab=data_b_ev}
C {lab_pin.sym} 120 2400 0 0 {name=l_trans_b_ev_2 lab=po_t}
C {lab_pin.sym} -20 2480 0 0 {name=l_trans_b_ev_3 lab=data_ev}
C {lab_pin.sym} 120 2480 0 0 {name=l_trans_b_ev_4 lab=po_n}
C {lab_pin.sym} -20 2580 0 0 {name=l_trans_b_ev_5 lab=data_b_ev}
C {lab_pin.sym} -20 2650 0 0 {name=l_trans_b_ev_6 lab=po_t}
C {lab_pin.sym} 120 2580 0 0 {name=l_trans_b_ev_7 lab=data_ev}
C {lab_pin.sym} 120 2650 0 0 {name=l_trans_b_ev_8 lab=po_n}
N 20 2430 20 2450 {lab=trans_b_ev_pu}
N 160 2430 160 2450 {lab=trans_b_ev_pu}
N 20 2440 160 2440 {lab=trans_b_ev_pu}
N 20 2510 20 2550 {lab=trans_b_ev}
N 160 2510 160 2550 {lab=trans_b_ev}
N 20 2530 160 2530 {lab=trans_b_ev}
N 160 2530 260 2530 {lab=trans_b_ev}
C {lab_pin.sym} 260 2530 0 1 {name=l_trans_b_ev_9 lab=trans_b_ev}
N 20 2610 20 2620 {lab=trans_b_ev_s1}
N 160 2610 160 2620 {lab=trans_b_ev_s2}
N 20 2370 180 2370 {lab=vdd}
N 20 2400 40 2400 {lab=vdd}
N 40 2400 40 2370 {lab=vdd}
N 160 2400 180 2400 {lab=vdd}
N 180 2400 180 2370 {lab=vdd}
C {lab_pin.sym} 180 2370 0 1 {name=l_trans_b_ev_10 lab=vdd}
C {lab_pin.sym} 20 2480 0 1 {name=l_trans_b_ev_11 lab=vdd}
C {lab_pin.sym} 160 2480 0 1 {name=l_trans_b_ev_12 lab=vdd}
N 20 2680 180 2680 {lab=vss}
N 20 2580 40 2580 {lab=vss}
N 40 2580 40 2680 {lab=vss}
N 20 2650 40 2650 {lab=vss}
N 160 2580 180 2580 {lab=vss}
N 180 2580 180 2680 {lab=vss}
N 160 2650 180 2650 {lab=vss}
C {lab_pin.sym} 180 2680 0 1 {name=l_trans_b_ev_13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MP_trans_b_od_o_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2400 0 0 {name=MP_trans_b_od_e_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2480 0 0 {name=MP_trans_b_od_o_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2480 0 0 {name=MP_trans_b_od_e_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2580 0 0 {name=MN_trans_b_od_e_t l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2650 0 0 {name=MN_trans_b_od_o_t l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2580 0 0 {name=MN_trans_b_od_e_n l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2650 0 0 {name=MN_trans_b_od_o_n l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l_trans_b_od_1 lab=data_b_od}
C {lab_pin.sym} 920 2400 0 0 {name=l_trans_b_od_2 lab=data_b_ev}
C {lab_pin.sym} 780 2480 0 0 {name=l_trans_b_od_3 lab=data_od}
C {lab_pin.sym} 920 2480 0 0 {name=l_trans_b_od_4 lab=data_ev}
C {lab_pin.sym} 780 2580 0 0 {name=l_trans_b_od_5 lab=data_b_ev}
C {lab_pin.sym} 780 2650 0 0 {name=l_trans_b_od_6 lab=data_b_od}
C {lab_pin.sym} 920 2580 0 0 {name=l_trans_b_od_7 lab=data_ev}
C {lab_pin.sym} 920 2650 0 0 {name=l_trans_b_od_8 lab=data_od}
N 820 2430 820 2450 {lab=trans_b_od_pu}
N 960 2430 960 2450 {lab=trans_b_od_pu}
N 820 2440 960 2440 {lab=trans_b_od_pu}
N 820 2510 820 2550 {lab=trans_b_od}
N 960 2510 960 2550 {lab=trans_b_od}
N 820 2530 960 2530 {lab=trans_b_od}
N 960 2530 1060 2530 {lab=trans_b_od}
C {lab_pin.sym} 1060 2530 0 1 {name=l_trans_b_od_9 lab=trans_b_od}
N 820 2610 820 2620 {lab=trans_b_od_s1}
N 960 2610 960 2620 {lab=trans_b_od_s2}
N 820 2370 980 2370 {lab=vdd}
N 820 2400 840 2400 {lab=vdd}
N 840 2400 840 2370 {lab=vdd}
N 960 2400 980 2400 {lab=vdd}
N 980 2400 980 2370 {lab=vdd}
C {lab_pin.sym} 980 2370 0 1 {name=l_trans_b_od_10 lab=vdd}
C {lab_pin.sym} 820 2480 0 1 {name=l_trans_b_od_11 lab=vdd}
C {lab_pin.sym} 960 2480 0 1 {name=l_trans_b_od_12 lab=vdd}
N 820 2680 980 2680 {lab=vss}
N 820 2580 840 2580 {lab=vss}
N 840 2580 840 2680 {lab=vss}
N 820 2650 840 2650 {lab=vss}
N 960 2580 980 2580 {lab=vss}
N 980 2580 980 2680 {lab=vss}
N 960 2650 980 2650 {lab=vss}
C {lab_pin.sym} 980 2680 0 1 {name=l_trans_b_od_13 lab=vss}
T {trans_steady, AOI33 ~(e.po_n.pe_n + e_n.po.pe) even and ~(o.e_n.po_n + o_n.e.po) odd, P 1.2 um and N 0.9 um even, 0.9/0.7 um odd,} -20 2715 0 0 0.15 0.15 {}
T {about FO 4. Built as AOI22 and NAND2, two gates after the buffers, the class line settled about 60 ps later at slow} -20 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MP_trans_steady_ev_e_t l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2800 0 0 {name=MP_trans_steady_ev_po_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2800 0 0 {name=MP_trans_steady_ev_pe_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MP_trans_steady_ev_po_t l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2880 0 0 {name=MP_trans_steady_ev_pe_t l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2880 0 0 {name=MP_trans_steady_ev_e_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2980 0 0 {name=MN_trans_steady_ev_e_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3050 0 0 {name=MN_trans_steady_ev_po_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MN_trans_steady_ev_pe_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2980 0 0 {name=MN_trans_steady_ev_po_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 3050 0 0 {name=MN_trans_steady_ev_pe_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 3120 0 0 {name=MN_trans_steady_ev_e_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2800 0 0 {name=l_trans_steady_ev_1 lab=data_b_ev}
C {lab_pin.sym} 120 2800 0 0 {name=l_trans_steady_ev_2 lab=po_n}
C {lab_pin.sym} 260 2800 0 0 {name=l_trans_steady_ev_3 lab=pe_n}
C {lab_pin.sym} -20 2880 0 0 {name=l_trans_steady_ev_4 lab=po_t}
C {lab_pin.sym} 120 2880 0 0 {name=l_trans_steady_ev_5 lab=pe_t}
C {lab_pin.sym} 260 2880 0 0 {name=l_trans_steady_ev_6 lab=data_ev}
C {lab_pin.sym} -20 2980 0 0 {name=l_trans_steady_ev_7 lab=data_b_ev}
C {lab_pin.sym} -20 3050 0 0 {name=l_trans_steady_ev_8 lab=po_n}
C {lab_pin.sym} -20 3120 0 0 {name=l_trans_steady_ev_9 lab=pe_n}
C {lab_pin.sym} 120 2980 0 0 {name=l_trans_steady_ev_10 lab=po_t}
C {lab_pin.sym} 120 3050 0 0 {name=l_trans_steady_ev_11 lab=pe_t}
C {lab_pin.sym} 120 3120 0 0 {name=l_trans_steady_ev_12 lab=data_ev}
N 20 2770 320 2770 {lab=vdd}
N 20 2800 40 2800 {lab=vdd}
N 40 2800 40 2770 {lab=vdd}
N 160 2800 180 2800 {lab=vdd}
N 180 2800 180 2770 {lab=vdd}
N 300 2800 320 2800 {lab=vdd}
N 320 2800 320 2770 {lab=vdd}
C {lab_pin.sym} 320 2770 0 1 {name=l_trans_steady_ev_13 lab=vdd}
N 20 2830 20 2850 {lab=trans_steady_ev_pu}
N 160 2830 160 2850 {lab=trans_steady_ev_pu}
N 300 2830 300 2850 {lab=trans_steady_ev_pu}
N 20 2840 160 2840 {lab=trans_steady_ev_pu}
N 160 2840 300 2840 {lab=trans_steady_ev_pu}
C {lab_pin.sym} 20 2880 0 1 {name=l_trans_steady_ev_14 lab=vdd}
C {lab_pin.sym} 160 2880 0 1 {name=l_trans_steady_ev_15 lab=vdd}
C {lab_pin.sym} 300 2880 0 1 {name=l_trans_steady_ev_16 lab=vdd}
N 20 2910 20 2950 {lab=trans_steady_ev}
N 160 2910 160 2950 {lab=trans_steady_ev}
N 300 2910 300 2930 {lab=trans_steady_ev}
N 20 2930 160 2930 {lab=trans_steady_ev}
N 160 2930 300 2930 {lab=trans_steady_ev}
N 300 2930 400 2930 {lab=trans_steady_ev}
C {lab_pin.sym} 400 2930 0 1 {name=l_trans_steady_ev_17 lab=trans_steady_ev}
N 20 3010 20 3020 {lab=trans_steady_ev_sa1}
N 20 3080 20 3090 {lab=trans_steady_ev_sa2}
N 160 3010 160 3020 {lab=trans_steady_ev_sb1}
N 160 3080 160 3090 {lab=trans_steady_ev_sb2}
N 20 3150 180 3150 {lab=vss}
N 20 2980 40 2980 {lab=vss}
N 40 2980 40 3150 {lab=vss}
N 20 3050 40 3050 {lab=vss}
N 20 3120 40 3120 {lab=vss}
N 160 2980 180 2980 {lab=vss}
N 180 2980 180 3150 {lab=vss}
N 160 3050 180 3050 {lab=vss}
N 160 3120 180 3120 {lab=vss}
C {lab_pin.sym} 180 3150 0 1 {name=l_trans_steady_ev_18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=MP_trans_steady_od_o_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2800 0 0 {name=MP_trans_steady_od_e_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2800 0 0 {name=MP_trans_steady_od_po_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2880 0 0 {name=MP_trans_steady_od_e_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2880 0 0 {name=MP_trans_steady_od_po_t l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2880 0 0 {name=MP_trans_steady_od_o_n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2980 0 0 {name=MN_trans_steady_od_o_t l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3050 0 0 {name=MN_trans_steady_od_e_n l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3120 0 0 {name=MN_trans_steady_od_po_n l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2980 0 0 {name=MN_trans_steady_od_e_t l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3050 0 0 {name=MN_trans_steady_od_po_t l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3120 0 0 {name=MN_trans_steady_od_o_n l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2800 0 0 {name=l_trans_steady_od_1 lab=data_b_od}
C {lab_pin.sym} 920 2800 0 0 {name=l_trans_steady_od_2 lab=data_ev}
C {lab_pin.sym} 1060 2800 0 0 {name=l_trans_steady_od_3 lab=po_n}
C {lab_pin.sym} 780 2880 0 0 {name=l_trans_steady_od_4 lab=data_b_ev}
C {lab_pin.sym} 920 2880 0 0 {name=l_trans_steady_od_5 lab=po_t}
C {lab_pin.sym} 1060 2880 0 0 {name=l_trans_steady_od_6 lab=data_od}
C {lab_pin.sym} 780 2980 0 0 {name=l_trans_steady_od_7 lab=data_b_od}
C {lab_pin.sym} 780 3050 0 0 {name=l_trans_steady_od_8 lab=data_ev}
C {lab_pin.sym} 780 3120 0 0 {name=l_trans_steady_od_9 lab=po_n}
C {lab_pin.sym} 920 2980 0 0 {name=l_trans_steady_od_10 lab=data_b_ev}
C {lab_pin.sym} 920 3050 0 0 {name=l_trans_steady_od_11 lab=po_t}
C {lab_pin.sym} 920 3120 0 0 {name=l_trans_steady_od_12 lab=data_od}
N 820 2770 1120 2770 {lab=vdd}
N 820 2800 840 2800 {lab=vdd}
N 840 2800 840 2770 {lab=vdd}
N 960 2800 980 2800 {lab=vdd}
N 980 2800 980 2770 {lab=vdd}
N 1100 2800 1120 2800 {lab=vdd}
N 1120 2800 1120 2770 {lab=vdd}
C {lab_pin.sym} 1120 2770 0 1 {name=l_trans_steady_od_13 lab=vdd}
N 820 2830 820 2850 {lab=trans_steady_od_pu}
N 960 2830 960 2850 {lab=trans_steady_od_pu}
N 1100 2830 1100 2850 {lab=trans_steady_od_pu}
N 820 2840 960 2840 {lab=trans_steady_od_pu}
N 960 2840 1100 2840 {lab=trans_steady_od_pu}
C {lab_pin.sym} 820 2880 0 1 {name=l_trans_steady_od_14 lab=vdd}
C {lab_pin.sym} 960 2880 0 1 {name=l_trans_steady_od_15 lab=vdd}
C {lab_pin.sym} 1100 2880 0 1 {name=l_trans_steady_od_16 lab=vdd}
N 820 2910 820 2950 {lab=trans_steady_od}
N 960 2910 960 2950 {lab=trans_steady_od}
N 1100 2910 1100 2930 {lab=trans_steady_od}
N 820 2930 960 2930 {lab=trans_steady_od}
N 960 2930 1100 2930 {lab=trans_steady_od}
N 1100 2930 1200 2930 {lab=trans_steady_od}
C {lab_pin.sym} 1200 2930 0 1 {name=l_trans_steady_od_17 lab=trans_steady_od}
N 820 3010 820 3020 {lab=trans_steady_od_sa1}
N 820 3080 820 3090 {lab=trans_steady_od_sa2}
N 960 3010 960 3020 {lab=trans_steady_od_sb1}
N 960 3080 960 3090 {lab=trans_steady_od_sb2}
N 820 3150 980 3150 {lab=vss}
N 820 2980 840 2980 {lab=vss}
N 840 2980 840 3150 {lab=vss}
N 820 3050 840 3050 {lab=vss}
N 820 3120 840 3120 {lab=vss}
N 960 2980 980 2980 {lab=vss}
N 980 2980 980 3150 {lab=vss}
N 960 3050 980 3050 {lab=vss}
N 960 3120 980 3120 {lab=vss}
C {lab_pin.sym} 980 3150 0 1 {name=l_trans_steady_od_18 lab=vss}
