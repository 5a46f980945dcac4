kit sky130A
stages 5
bias {m1 {w 4 l 2} k 4 rb {w 0.42 l 300} mirror {w 1 l 8} copies 15}
startup {switch {w 0.42 l 1} detector 4 pullup {w 0.42 l 8 count 4}}
stage {source_n 1 source_p 1 inner_n {w 0.42 l 0.5} inner_p {w 0.42 l 0.5} load_n {w 1 l 1} load_p {w 1 l 1}}
output {nand_n {w 0.42 l 0.5} nand_p {w 0.42 l 0.5} inv_n {w 0.42 l 0.5} inv_p {w 0.84 l 0.5} load 20e-15}
enable {w 0.42 l 0.5}
band {bench tests/cases/no_such_bench.tcl}
