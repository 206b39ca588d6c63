# Series stack so wide that its Kkeeper 0.1 target lies above the shortest standard keeper's current.
cell: DOM_AND2
devices:
  MPRE: {w: 0.6, l: 0.13}
  MFOOT: {w: 3.0, l: 0.13}
  PDN: {w: 3.0, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 1.35, l: 0.13}
  MINVN: {w: 0.5, l: 0.13}
