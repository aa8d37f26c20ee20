* bench fixture shared by the rectifier decks

* supply and signal ground, sg from 10 ohm
vdd vdd 0 {vdd}
vsgsrc sgsrc 0 {vsg}
rsg sgsrc sg 10

* trim pins through 1 kohm
vtrim3 trim3s 0 {vdd*floor(trim_code/8)}
vtrim2 trim2s 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0s 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k
