* CODE SOURCES
* Both codes of the const plot's trim_bw and trim_gain onto the sources of the including deck.
let trim_bits = floor(trim_bw / trim_weights) - 2 * floor(trim_bw / (2 * trim_weights))
alter vbw0 dc = trim_supply * trim_bits[0]
alter vbw1 dc = trim_supply * trim_bits[1]
alter vbw2 dc = trim_supply * trim_bits[2]
alter vbw3 dc = trim_supply * trim_bits[3]
alter vbw4 dc = trim_supply * trim_bits[4]
let trim_bits = floor(trim_gain / trim_weights) - 2 * floor(trim_gain / (2 * trim_weights))
alter vgain0 dc = trim_supply * trim_bits[0]
alter vgain1 dc = trim_supply * trim_bits[1]
alter vgain2 dc = trim_supply * trim_bits[2]
