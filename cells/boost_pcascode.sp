.subckt boost_pcascode inp inn out vdd vss vbp vbn vbc win=16u lin=0.5u nin=8 wtail=6u ltail=2u ntail=6 wfold=24u lfold=0.5u nfold=12 wcas=6u lcas=0.16u ncas=3 wload=3u lload=2u nload=3
* six vbn unit fingers, 15 ua, sets the unity-gain frequency at 0.31 to 0.35 of p_y over the corners
xmt tail vbn vss vss sg13_lv_nmos w={wtail} l={ltail} ng={ntail} as={wtail/ntail*(0.34u+(ntail-1)*0.19u)} ad={wtail/ntail*(0.34u+(ntail-1)*0.19u)} ps={wtail/ntail*(ntail+1)+0.68u+(ntail-1)*0.38u} pd={wtail/ntail*(ntail+1)+0.68u+(ntail-1)*0.38u}
* gm sets the unity-gain frequency
xma fold inn tail vss sg13_lv_nmos w={win} l={lin} ng={nin} as={win/nin*(0.34u+(nin-1)*0.19u)} ad={win/nin*(0.34u+(nin-1)*0.19u)} ps={win/nin*(nin+1)+0.68u+(nin-1)*0.38u} pd={win/nin*(nin+1)+0.68u+(nin-1)*0.38u}
* matches xma
xmb vdd inp tail vss sg13_lv_nmos w={win} l={lin} ng={nin} as={win/nin*(0.34u+(nin-1)*0.19u)} ad={win/nin*(0.34u+(nin-1)*0.19u)} ps={win/nin*(nin+1)+0.68u+(nin-1)*0.38u} pd={win/nin*(nin+1)+0.68u+(nin-1)*0.38u}
* twelve vbp unit fingers, half the tail and the cascode branch
xmf fold vbp vdd vdd sg13_lv_pmos w={wfold} l={lfold} ng={nfold} as={wfold/nfold*(0.34u+(nfold-1)*0.19u)} ad={wfold/nfold*(0.34u+(nfold-1)*0.19u)} ps={wfold/nfold*(nfold+1)+0.68u+(nfold-1)*0.38u} pd={wfold/nfold*(nfold+1)+0.68u+(nfold-1)*0.38u}
* 0.16 um: the fold-node pole at 2 times p_y, and the loop keeps 56 degrees at ff, -20 c on the drawn cell
xmc out vbc fold vdd sg13_lv_pmos w={wcas} l={lcas} ng={ncas} as={wcas/ncas*(0.34u+(ncas-1)*0.19u)} ad={wcas/ncas*(0.34u+(ncas-1)*0.19u)} ps={wcas/ncas*(ncas+1)+0.68u+(ncas-1)*0.38u} pd={wcas/ncas*(ncas+1)+0.68u+(ncas-1)*0.38u}
* single sink on vbn, reaches the m3 gate at 0.3 v
xml out vbn vss vss sg13_lv_nmos w={wload} l={lload} ng={nload} as={wload/nload*(0.34u+(nload-1)*0.19u)} ad={wload/nload*(0.34u+(nload-1)*0.19u)} ps={wload/nload*(nload+1)+0.68u+(nload-1)*0.38u} pd={wload/nload*(nload+1)+0.68u+(nload-1)*0.38u}
.ends
