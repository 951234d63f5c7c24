Vcw0 code_write0 0 {vdd}
Vcw1 code_write1 0 {vdd}
Vcw2 code_write2 0 {vdd}
