# Largest corner of the DOM_AND2 size range in the general form: the tallest stack that the row holds, MINVP at
# 3.0 um and the longest lengths, for the layout sweep.
cell: DOM_AND2
sites: 10
devices:
  MPRE: {w: 0.6, l: 0.18}
  MFOOT: {w: 1.785, l: 0.13}
  PDN: {w: 1.785, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 3.0, l: 0.18}
  MINVN: {w: 1.0, l: 0.13}
keeper:
  MKP1: {w: 0.15, l: 0.13}
  MKP2: {w: 0.15, l: 0.3}
