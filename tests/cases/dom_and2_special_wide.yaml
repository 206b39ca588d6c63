# The special case of DOM_AND2 with MKP1 at 1.29 um, the widest that the PMOS band holds, over a 1.55 um stack,
# for the layout sweep.
cell: DOM_AND2
sites: 8
devices:
  MPRE: {w: 0.6, l: 0.13}
  MFOOT: {w: 1.55, l: 0.13}
  PDN: {w: 1.55, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 2.4, l: 0.15}
  MINVN: {w: 0.5, l: 0.13}
keeper:
  MKP1: {w: 1.29, l: 0.13}
  MKP2: {w: 0.15, l: 0.13}
