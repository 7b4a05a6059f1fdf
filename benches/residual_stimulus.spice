* Typed out by benches/residual_stimulus.py; edit the script, not this file.
* Test inputs end at 261.5 ns.
VINP inp_src 0 pwl(
+ 0.00n 0.80000 139.85n 0.80000 139.90n 0.60000 141.85n 0.60000 141.90n 0.86500 143.85n 0.86500
+ 143.90n 1.00000 145.85n 1.00000 145.90n 0.86500 147.85n 0.86500 147.90n 0.60000 149.85n 0.60000
+ 149.90n 0.86650 151.85n 0.86650 151.90n 1.00000 153.85n 1.00000 153.90n 0.86650 155.85n 0.86650
+ 155.90n 0.60000 157.85n 0.60000 157.90n 0.86750 159.85n 0.86750 159.90n 1.00000 161.85n 1.00000
+ 161.90n 0.86750 163.85n 0.86750 163.90n 0.60000 165.85n 0.60000 165.90n 0.86800 167.85n 0.86800
+ 167.90n 1.00000 169.85n 1.00000 169.90n 0.86800 171.85n 0.86800 171.90n 0.60000 173.85n 0.60000
+ 173.90n 0.86850 175.85n 0.86850 175.90n 1.00000 177.85n 1.00000 177.90n 0.86850 179.85n 0.86850
+ 179.90n 0.60000 181.85n 0.60000 181.90n 0.86900 183.85n 0.86900 183.90n 1.00000 185.85n 1.00000
+ 185.90n 0.86900 187.85n 0.86900 187.90n 0.60000 189.85n 0.60000 189.90n 0.86950 191.85n 0.86950
+ 191.90n 1.00000 193.85n 1.00000 193.90n 0.86950 195.85n 0.86950 195.90n 0.60000 197.85n 0.60000
+ 197.90n 0.87000 199.85n 0.87000 199.90n 1.00000 201.85n 1.00000 201.90n 0.87000 203.85n 0.87000
+ 203.90n 0.60000 205.85n 0.60000 205.90n 0.87050 207.85n 0.87050 207.90n 1.00000 209.85n 1.00000
+ 209.90n 0.87050 211.85n 0.87050 211.90n 0.60000 213.85n 0.60000 213.90n 0.87100 215.85n 0.87100
+ 215.90n 1.00000 217.85n 1.00000 217.90n 0.87100 219.85n 0.87100 219.90n 0.60000 221.85n 0.60000
+ 221.90n 0.87150 223.85n 0.87150 223.90n 1.00000 225.85n 1.00000 225.90n 0.87150 227.85n 0.87150
+ 227.90n 0.60000 229.85n 0.60000 229.90n 0.87200 231.85n 0.87200 231.90n 1.00000 233.85n 1.00000
+ 233.90n 0.87200 235.85n 0.87200 235.90n 0.60000 237.85n 0.60000 237.90n 0.87250 239.85n 0.87250
+ 239.90n 1.00000 241.85n 1.00000 241.90n 0.87250 243.85n 0.87250 243.90n 0.60000 245.85n 0.60000
+ 245.90n 0.87350 247.85n 0.87350 247.90n 1.00000 249.85n 1.00000 249.90n 0.87350 251.85n 0.87350
+ 251.90n 0.60000 253.85n 0.60000 253.90n 0.87500 255.85n 0.87500 255.90n 1.00000 257.85n 1.00000
+ 257.90n 0.87500 259.85n 0.87500
+ )
VINN inn_src 0 pwl(
+ 0.00n 0.80000 139.85n 0.80000 139.90n 1.00000 141.85n 1.00000 141.90n 0.73500 143.85n 0.73500
+ 143.90n 0.60000 145.85n 0.60000 145.90n 0.73500 147.85n 0.73500 147.90n 1.00000 149.85n 1.00000
+ 149.90n 0.73350 151.85n 0.73350 151.90n 0.60000 153.85n 0.60000 153.90n 0.73350 155.85n 0.73350
+ 155.90n 1.00000 157.85n 1.00000 157.90n 0.73250 159.85n 0.73250 159.90n 0.60000 161.85n 0.60000
+ 161.90n 0.73250 163.85n 0.73250 163.90n 1.00000 165.85n 1.00000 165.90n 0.73200 167.85n 0.73200
+ 167.90n 0.60000 169.85n 0.60000 169.90n 0.73200 171.85n 0.73200 171.90n 1.00000 173.85n 1.00000
+ 173.90n 0.73150 175.85n 0.73150 175.90n 0.60000 177.85n 0.60000 177.90n 0.73150 179.85n 0.73150
+ 179.90n 1.00000 181.85n 1.00000 181.90n 0.73100 183.85n 0.73100 183.90n 0.60000 185.85n 0.60000
+ 185.90n 0.73100 187.85n 0.73100 187.90n 1.00000 189.85n 1.00000 189.90n 0.73050 191.85n 0.73050
+ 191.90n 0.60000 193.85n 0.60000 193.90n 0.73050 195.85n 0.73050 195.90n 1.00000 197.85n 1.00000
+ 197.90n 0.73000 199.85n 0.73000 199.90n 0.60000 201.85n 0.60000 201.90n 0.73000 203.85n 0.73000
+ 203.90n 1.00000 205.85n 1.00000 205.90n 0.72950 207.85n 0.72950 207.90n 0.60000 209.85n 0.60000
+ 209.90n 0.72950 211.85n 0.72950 211.90n 1.00000 213.85n 1.00000 213.90n 0.72900 215.85n 0.72900
+ 215.90n 0.60000 217.85n 0.60000 217.90n 0.72900 219.85n 0.72900 219.90n 1.00000 221.85n 1.00000
+ 221.90n 0.72850 223.85n 0.72850 223.90n 0.60000 225.85n 0.60000 225.90n 0.72850 227.85n 0.72850
+ 227.90n 1.00000 229.85n 1.00000 229.90n 0.72800 231.85n 0.72800 231.90n 0.60000 233.85n 0.60000
+ 233.90n 0.72800 235.85n 0.72800 235.90n 1.00000 237.85n 1.00000 237.90n 0.72750 239.85n 0.72750
+ 239.90n 0.60000 241.85n 0.60000 241.90n 0.72750 243.85n 0.72750 243.90n 1.00000 245.85n 1.00000
+ 245.90n 0.72650 247.85n 0.72650 247.90n 0.60000 249.85n 0.60000 249.90n 0.72650 251.85n 0.72650
+ 251.90n 1.00000 253.85n 1.00000 253.90n 0.72500 255.85n 0.72500 255.90n 0.60000 257.85n 0.60000
+ 257.90n 0.72500 259.85n 0.72500
+ )
