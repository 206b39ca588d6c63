# Smallest corner of the DOM_AND2 size range, over a short stack with MINVN taller than it, for the layout sweep.
cell: DOM_AND2
sites: 8
devices:
  MPRE: {w: 0.6, l: 0.13}
  MFOOT: {w: 0.8, l: 0.13}
  PDN: {w: 0.8, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 0.93, l: 0.13}
  MINVN: {w: 1.0, l: 0.13}
keeper:
  MKP1: {w: 0.15, l: 0.13}
  MKP2: {w: 0.15, l: 0.13}
