# Map the counter onto one corner's library
read_verilog {{ design }}
hierarchy -check -top counter
proc
opt
wreduce
alumacc
opt

# Turn the enable into a clock gate, then map the flip-flops
clockgate -liberty {{ liberty }}
techmap
opt
dfflibmap -liberty {{ liberty }}

# Map the increment logic with ABC's area mapper, since its default script
# (&nf) crashes on a library that has no buffer cell
abc -liberty {{ liberty }} -script +strash;dch,-f;map,-M,1;topo
opt_clean
rename -enumerate
tee -o {{ stat }} stat -json -liberty {{ liberty }}
write_verilog -noattr {{ netlist }}
write_json {{ json }}
