# DOM_OR4 with the pull-down network and foot at 1.5 um, where Kkeeper 0.1 asks more of the keeper than two
# minimum devices in series give, so that the sizer picks the special case and widens MKP1.
cell: DOM_OR4
devices:
  MPRE: {w: 0.6, l: 0.13}
  MFOOT: {w: 1.5, l: 0.13}
  PDN: {w: 1.5, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 1.5, l: 0.15}
  MINVN: {w: 0.5, l: 0.13}
