* a netlist without lnta_pair

.subckt mixer_pair IFI IFQ LOI LOQ RF VSS
R1 IFI RF 1k
.ends mixer_pair
