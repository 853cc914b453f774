* A .subckt of inv_x1 with its six ports and no device: netgen would match two such
* empty circuits, so the LVS gate must refuse it.
.subckt inv_x1 A Y VPWR VGND VPB VNB
.ends
