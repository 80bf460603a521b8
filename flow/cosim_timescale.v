// time unit of the gate netlists that the transistor benches run in d_cosim
`timescale 1ps/1ps
