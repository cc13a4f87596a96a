* Board side of one RF port: 1 nF coupling capacitor with its ESR and ESL

.subckt ruflex_board PCB CHIP
lesl PCB esl 0.5n
resr esl esr 0.2
ccouple esr CHIP 1n
.ends ruflex_board
