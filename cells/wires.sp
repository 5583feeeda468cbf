* estimated wire loads of the drawn cells, for the schematic view alone
* The extracted view takes this wiring from the layout, so the drawn cells carry no estimates and
* stay clean in LVS. Nets are named through the ota instance as every bench names it (xota). The
* pixel bench has no ota, and its transient starts from uic, so there the four capacitors hang
* from nodes of their own and carry no charge.
cw_ota_x xota.x 0 2f
cw_ota_y xota.y 0 2f
cw_ota_gn xota.gn 0 2f
cw_ota_gp xota.gp 0 2f
