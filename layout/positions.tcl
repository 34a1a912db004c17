# each trim array of the drawn core flattened and extracted, for its capacitors' positions
file delete -force build/layout/positions
file mkdir build/layout/positions
cd build/layout/positions
gds read ../biquad.gds
foreach array {trim1 trim2} {
    load $array
    flatten -nolabels flat_$array
    load flat_$array
    extract all
}
quit -noprompt
