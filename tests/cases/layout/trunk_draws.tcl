dsm_input_pair_1 {cell dsm_input_pair trunks {left {OUTN OUTP TAIL} right {INN INP}}}
dsm_input_pair_2 {cell dsm_input_pair trunks {left {INN INP TAIL OUTN} right {OUTP}}}
dsm_input_pair_3 {cell dsm_input_pair trunks {left {INP} right {TAIL OUTN INN OUTP}}}

dsm_comparator_pair_1 {cell dsm_comparator_pair trunks {left {XN XP TAIL} right {INN INP}}}
dsm_comparator_pair_2 {cell dsm_comparator_pair trunks {left {INN INP TAIL XN} right {XP}}}
dsm_comparator_pair_3 {cell dsm_comparator_pair trunks {left {INP} right {TAIL XN INN XP}}}

dsm_load_mirror_1 {cell dsm_load_mirror trunks {left {PBIAS OUTP} right {OUTN}}}
dsm_load_mirror_2 {cell dsm_load_mirror trunks {left {OUTN} right {PBIAS OUTP}}}
dsm_load_mirror_3 {cell dsm_load_mirror trunks {left {OUTN} right {OUTP PBIAS}}}
