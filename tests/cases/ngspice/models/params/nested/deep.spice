* Parameters two levels down
.param mobility_tt = 1.00
