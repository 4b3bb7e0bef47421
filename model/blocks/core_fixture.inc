* SUPPLY
Vdd vdd 0 {vdd}

* COMMON MODE AND INPUTS
Vcm cms 0 0.5
Rsp sp inp 10k
Rsn sn inn 10k

* LOADS
XRLP1 outp lp1 0 rhigh w=1.4u l=48.4u b=0
XRLP2 lp1 lp2 0 rhigh w=1.4u l=48.4u b=0
XRLP3 lp2 lp3 0 rhigh w=1.4u l=48.4u b=0
XRLP4 lp3 cms 0 rhigh w=1.4u l=48.4u b=0
CLP outp 0 {cload}
XRLN1 outn ln1 0 rhigh w=1.4u l=48.4u b=0
XRLN2 ln1 ln2 0 rhigh w=1.4u l=48.4u b=0
XRLN3 ln2 ln3 0 rhigh w=1.4u l=48.4u b=0
XRLN4 ln3 cms 0 rhigh w=1.4u l=48.4u b=0
CLN outn 0 {cload}
