.subckt cds_switches sum out held vref fbp sb sc sd az fb hold gain1 gain0 vdd vss vpix

* input buffers
xbaz1 az az_b vdd vss lv_inv
xbaz2 az_b a vdd vss lv_inv wn=1u wp=2u
xbfb1 fb fb_b vdd vss lv_inv
xbho1 hold hold_b vdd vss lv_inv

* break-before-make gaps from the single release edge
xd1 a a1 vdd vss lv_delay
xd2 a1 a2 vdd vss lv_delay
xd3 a2 a3 vdd vss lv_delay
xnaz a a2 az_nand vdd vss lv_nand2
xaz_on az_nand az_on vdd vss lv_inv wn=1u wp=2u
xaz_onb az_on az_onb vdd vss lv_inv wn=1u wp=2u
* shifters fall slower than they rise
xd5 az_onb az_dl vdd vss lv_delay
xlaz vpix vdd vss az_on az_hv level_shifter
xldz vpix vdd vss az_dl az_dmy level_shifter
* one gap later for the shifter delay
xrs_onb a2 rs_onb vdd vss lv_inv
xrs_on rs_onb rs_on vdd vss lv_inv
xnfb fb_b a a3 fb_on vdd vss lv_nor3
xfb_onb fb_on fb_onb vdd vss lv_inv wn=2u wp=4u
xnho hold_b a a3 ho_nor vdd vss lv_nor3
xho_on ho_nor ho_onb vdd vss lv_inv
xho_onb2 ho_onb ho_on vdd vss lv_inv wn=1u wp=2u
xho_dmy ho_on ho_dmy vdd vss lv_inv

* gain decode, b below x8, c below x4, d at x1
xgb gain1 gain0 en_b vdd vss lv_nand2
xgc gain1 en_c vdd vss lv_inv
xgd gain1 gain0 vss en_d vdd vss lv_nor3
xlgb vpix vdd vss en_b gb_hv level_shifter
xlgc vpix vdd vss en_c gc_hv level_shifter
xlgd vpix vdd vss en_d gd_hv level_shifter

* switches
* thick oxide, no gate leakage on sum
xsaz out az_hv sum vss sg13_hv_nmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the 8 kohm switch, so its pole with the output node stays clear of the auto-zero crossing
xdaz sum az_dmy sum vss sg13_hv_nmos w=0.33u l=0.6u as=0.1122p ad=0.1122p ps=1.34u pd=1.34u ; 0.55 of xsaz nulls the offset at tt
* fbrst resets cf to vref, nmos side conducts at 0.4 V
xsrs fbp vref rs_on rs_onb vdd vss tgate wn=1u lenn=0.3u wp=0.5u lenp=0.13u
* fb at 2 kohm over 0.4 to 0.8 V at ss_cold
xsfb out fbp fb_on fb_onb vdd vss tgate wn=9u lenn=0.3u wp=9u lenp=0.13u
* hold at 3 kohm over 0.4 to 0.8 V at ss_cold
xsho out held ho_on ho_onb vdd vss tgate wn=6u lenn=0.3u wp=6u lenp=0.13u
* dummy nmos 3.08 um, a little over half, nulls the hold pedestal between x1 and x4
xdho held held ho_dmy ho_on vdd vss tgate wn=3.08u lenn=0.3u wp=3u lenp=0.13u

* gain switches, static hv nmos from vpix so an unused group floats behind thick oxide
* 1.6, 1.6 and 0.8 kohm at ss_cold keep each group's pole at 1 GHz or more with little junction on sum
xsgb sb gb_hv sum vss sg13_hv_nmos w=1.5u l=0.6u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsgc sc gc_hv sum vss sg13_hv_nmos w=1.5u l=0.6u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsgd sd gd_hv sum vss sg13_hv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wire estimates
cw_sum sum vss 10f
cw_fb fbp vss 5f
cw_out out vss 10f
cw_held held vss 5f
cw_sb sb vss 2f
cw_sc sc vss 2f
cw_sd sd vss 3f
.ends
