.subckt boost_ncascode inp inn out vdd vss vbp vbpl vbns vbc win=28u lin=0.4u nin=14 wtail=36u ltail=0.5u ntail=18 wfold=16u lfold=1.5u nfold=8 wcas=8u lcas=0.3u ncas=4 wload=24u lload=1u nload=6
* 18 vbp unit fingers, 22.5 ua, sets the unity-gain frequency at 0.30 to 0.31 of p_x at tt, ff_hot and ss_cold
xmt tail vbp vdd vdd sg13_lv_pmos w={wtail} l={ltail} ng={ntail} as={wtail/ntail*(0.34u+(ntail-1)*0.19u)} ad={wtail/ntail*(0.34u+(ntail-1)*0.19u)} ps={wtail/ntail*(ntail+1)+0.68u+(ntail-1)*0.38u} pd={wtail/ntail*(ntail+1)+0.68u+(ntail-1)*0.38u}
* 11.2 um2 of gate in place of 18 at about the same w/l, so p_x rises with little loss of gm and
* the loop keeps its margin in auto-zero, where it crosses beside the unity-feedback main loop
xma fold inn tail vdd sg13_lv_pmos w={win} l={lin} ng={nin} as={win/nin*(0.34u+(nin-1)*0.19u)} ad={win/nin*(0.34u+(nin-1)*0.19u)} ps={win/nin*(nin+1)+0.68u+(nin-1)*0.38u} pd={win/nin*(nin+1)+0.68u+(nin-1)*0.38u}
* matches xma
xmb vss inp tail vdd sg13_lv_pmos w={win} l={lin} ng={nin} as={win/nin*(0.34u+(nin-1)*0.19u)} ad={win/nin*(0.34u+(nin-1)*0.19u)} ps={win/nin*(nin+1)+0.68u+(nin-1)*0.38u} pd={win/nin*(nin+1)+0.68u+(nin-1)*0.38u}
* eight vbns unit fingers, half the tail and the cascode branch, 1.5 um for the booster gain
xmf fold vbns vss vss sg13_lv_nmos w={wfold} l={lfold} ng={nfold} as={wfold/nfold*(0.34u+(nfold-1)*0.19u)} ad={wfold/nfold*(0.34u+(nfold-1)*0.19u)} ps={wfold/nfold*(nfold+1)+0.68u+(nfold-1)*0.38u} pd={wfold/nfold*(nfold+1)+0.68u+(nfold-1)*0.38u}
* 7.5 ua and a short channel keep the fold node above 1.5 times p_x
xmc out vbc fold vss sg13_lv_nmos w={wcas} l={lcas} ng={ncas} as={wcas/ncas*(0.34u+(ncas-1)*0.19u)} ad={wcas/ncas*(0.34u+(ncas-1)*0.19u)} ps={wcas/ncas*(ncas+1)+0.68u+(ncas-1)*0.38u} pd={wcas/ncas*(ncas+1)+0.68u+(ncas-1)*0.38u}
* single source on vbpl, so it reaches the m2 gate at 1.14 v
xml out vbpl vdd vdd sg13_lv_pmos w={wload} l={lload} ng={nload} as={wload/nload*(0.34u+(nload-1)*0.19u)} ad={wload/nload*(0.34u+(nload-1)*0.19u)} ps={wload/nload*(nload+1)+0.68u+(nload-1)*0.38u} pd={wload/nload*(nload+1)+0.68u+(nload-1)*0.38u}
.ends
