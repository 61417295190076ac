# Clamp swing-back on the extracted core

The row overexposure_clamp holds the swing of the amplifier's output back past its clamped level in the over-exposed row to 5 % of the clamp's step. On the schematic it reads 2.3 to 3.8 %. On the extracted core it reads 6.0 % (ss_hot) to 8.0 % (ff_hot), from `signoff sim signoff/column.toml overexposure` at the four corners.

The clamp loop (sense device, dead-zone sink, shunt) shares out with the amplifier, and the attempts on the amplifier's settling (doc/attempts/colamp-settling.md: the rewiring, a longer sense device, a stronger dead-zone sink) change the same nodes. The rewiring was the only one kept, and it brought the over-exposed row's x back inside its rails (margin 295 mV or more). The swing-back itself was not traced further, so this row has one recorded attempt and stays open in `signoff/pending` with its best figure, 8.0 % at ff_hot.
