# run by make unit-check in batch magic with the kit's magicrc; coordinates in um
# one array unit with a metal3 wire under it, extracted flat with every coupling kept

drc off
cellname rename (UNNAMED) unit_check
load unit_check

box 0 0 0 0
magic::gencell sg13g2::cap_cmim unit w 10 l 10
select clear

box -2um 4um 14um 6um
paint metal3
label wire c metal3

extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice
quit -noprompt
