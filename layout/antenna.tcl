# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc, with
# ANTENNA_GDS and ANTENNA_CELL set

gds read $env(ANTENNA_GDS)
load $env(ANTENNA_CELL)
select top cell
extract do local
extract all

# The check reports each violation only in its debug mode, which the first call turns on.
feedback clear
antennacheck debug
antennacheck
puts "antenna feedback [feedback count]"
quit -noprompt
