select top cell
puts "$cell size [lmap value [box values] {magic::i2u $value}]"
writeall force
gds write $cell
quit -noprompt
