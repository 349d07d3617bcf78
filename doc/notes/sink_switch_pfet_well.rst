Placing generated devices in the sink's trim switches
=====================================================

The layout script places each kit device by the centre of its channel. A cell
from the kit's generator is centred on its bounding box instead, and a device
with a poly contact on one side only is not symmetric about its channel. The
first script took the channel's offset from the bounding box and the kit's gate
extension, which holds for nfets. A pfet's bounding box is its own n-well,
0.92 um above and below the channel, so the second inverter's pfet, which has
its contact on top only, landed off its row and its metal 1 came too close to
the inverter's drain (102 met1.2 errors in Magic's full rules). With the pfet
row 1.25 um above the nfet row, that same generated well also came within
0.34 um of the inverters' nfets (24 diff/tap.9 errors).

The script now reads the channel from the gate layer of the generated cell, and
the pfet row sits 1.5 um above the nfet row. Magic reports no error.
