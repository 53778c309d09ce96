* LNA bench common, ideal supplies and ground

.include lna_pins.inc
.include board_ideal.inc
