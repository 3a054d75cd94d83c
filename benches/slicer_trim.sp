slicer_trim: lw_slicer threshold against the trim code, supply current, decision time and kickback
* The threshold of a code is the IN - REF at which D turns to 1, found by bisection: each step runs
* five clock cycles from the operating point with IN held at one level and reads the fifth decision.
* Sources: supplies through 10 ohm; CLK 800 kHz with 2 ns edges through 50 ohm; REF about 0.9 V
* from a high-impedance bias node (1 Mohm, 2 pF kit MIM, as VCM2); IN from a Thevenin model of
* lw_gain2's output (500 kohm, 150 fF kit MIM); D loaded by a kit-transistor inverter (the logic input).
* TRIM pins from DC levels (0 / vdd).

VDD vdds 0 {vdd}
RDD vdds vddd 10
VCK ckx 0 pulse(0 {vdd} 0.5u 2n 2n 623n 1250n)
RCK ckx clk 50

* REF: VCM2-like node
VREF refx 0 0.9
RREFS refx ref 1meg
XCREFS ref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* IN: lw_gain2 output-like node; VSTEP adds a step or a square wave to the DC level
VIN inx 0 0.9
VSTEP iny inx pwl(0 0 1u 0)
RINS iny in 500k
XCINS in 0 sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1 m=1

VT5 trim5 0 0
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

XDUT vddd 0 in ref clk trim5 trim4 trim3 trim2 trim1 trim0 d lw_slicer

* Time-step control: the corners of this dummy source force 0.2 ns steps from 1 ns before to 40 ns
* after each rising CLK edge, where the decision and most of the kickback happen. With larger steps
* the decision near the threshold followed truncation error rather than the input.
VBRK brk 0 pwl(0 0 499.0n 0 499.2n 0 499.4n 0 499.6n 0 499.8n 0 500.0n 0 500.2n 0 500.4n 0 500.6n 0 500.8n 0
+ 501.0n 0 501.2n 0 501.4n 0 501.6n 0 501.8n 0 502.0n 0 502.2n 0 502.4n 0 502.6n 0 502.8n 0 503.0n 0 503.2n 0
+ 503.4n 0 503.6n 0 503.8n 0 504.0n 0 504.2n 0 504.4n 0 504.6n 0 504.8n 0 505.0n 0 505.2n 0 505.4n 0 505.6n 0
+ 505.8n 0 506.0n 0 506.2n 0 506.4n 0 506.6n 0 506.8n 0 507.0n 0 507.2n 0 507.4n 0 507.6n 0 507.8n 0 508.0n 0
+ 508.2n 0 508.4n 0 508.6n 0 508.8n 0 509.0n 0 509.2n 0 509.4n 0 509.6n 0 509.8n 0 510.0n 0 510.2n 0 510.4n 0
+ 510.6n 0 510.8n 0 511.0n 0 511.2n 0 511.4n 0 511.6n 0 511.8n 0 512.0n 0 512.2n 0 512.4n 0 512.6n 0 512.8n 0
+ 513.0n 0 513.2n 0 513.4n 0 513.6n 0 513.8n 0 514.0n 0 514.2n 0 514.4n 0 514.6n 0 514.8n 0 515.0n 0 515.2n 0
+ 515.4n 0 515.6n 0 515.8n 0 516.0n 0 516.2n 0 516.4n 0 516.6n 0 516.8n 0 517.0n 0 517.2n 0 517.4n 0 517.6n 0
+ 517.8n 0 518.0n 0 518.2n 0 518.4n 0 518.6n 0 518.8n 0 519.0n 0 519.2n 0 519.4n 0 519.6n 0 519.8n 0 520.0n 0
+ 520.2n 0 520.4n 0 520.6n 0 520.8n 0 521.0n 0 521.2n 0 521.4n 0 521.6n 0 521.8n 0 522.0n 0 522.2n 0 522.4n 0
+ 522.6n 0 522.8n 0 523.0n 0 523.2n 0 523.4n 0 523.6n 0 523.8n 0 524.0n 0 524.2n 0 524.4n 0 524.6n 0 524.8n 0
+ 525.0n 0 525.2n 0 525.4n 0 525.6n 0 525.8n 0 526.0n 0 526.2n 0 526.4n 0 526.6n 0 526.8n 0 527.0n 0 527.2n 0
+ 527.4n 0 527.6n 0 527.8n 0 528.0n 0 528.2n 0 528.4n 0 528.6n 0 528.8n 0 529.0n 0 529.2n 0 529.4n 0 529.6n 0
+ 529.8n 0 530.0n 0 530.2n 0 530.4n 0 530.6n 0 530.8n 0 531.0n 0 531.2n 0 531.4n 0 531.6n 0 531.8n 0 532.0n 0
+ 532.2n 0 532.4n 0 532.6n 0 532.8n 0 533.0n 0 533.2n 0 533.4n 0 533.6n 0 533.8n 0 534.0n 0 534.2n 0 534.4n 0
+ 534.6n 0 534.8n 0 535.0n 0 535.2n 0 535.4n 0 535.6n 0 535.8n 0 536.0n 0 536.2n 0 536.4n 0 536.6n 0 536.8n 0
+ 537.0n 0 537.2n 0 537.4n 0 537.6n 0 537.8n 0 538.0n 0 538.2n 0 538.4n 0 538.6n 0 538.8n 0 539.0n 0 539.2n 0
+ 539.4n 0 539.6n 0 539.8n 0 1749.0n 0 1749.2n 0 1749.4n 0 1749.6n 0 1749.8n 0 1750.0n 0 1750.2n 0 1750.4n 0
+ 1750.6n 0 1750.8n 0 1751.0n 0 1751.2n 0 1751.4n 0 1751.6n 0 1751.8n 0 1752.0n 0 1752.2n 0 1752.4n 0 1752.6n 0
+ 1752.8n 0 1753.0n 0 1753.2n 0 1753.4n 0 1753.6n 0 1753.8n 0 1754.0n 0 1754.2n 0 1754.4n 0 1754.6n 0 1754.8n 0
+ 1755.0n 0 1755.2n 0 1755.4n 0 1755.6n 0 1755.8n 0 1756.0n 0 1756.2n 0 1756.4n 0 1756.6n 0 1756.8n 0 1757.0n 0
+ 1757.2n 0 1757.4n 0 1757.6n 0 1757.8n 0 1758.0n 0 1758.2n 0 1758.4n 0 1758.6n 0 1758.8n 0 1759.0n 0 1759.2n 0
+ 1759.4n 0 1759.6n 0 1759.8n 0 1760.0n 0 1760.2n 0 1760.4n 0 1760.6n 0 1760.8n 0 1761.0n 0 1761.2n 0 1761.4n 0
+ 1761.6n 0 1761.8n 0 1762.0n 0 1762.2n 0 1762.4n 0 1762.6n 0 1762.8n 0 1763.0n 0 1763.2n 0 1763.4n 0 1763.6n 0
+ 1763.8n 0 1764.0n 0 1764.2n 0 1764.4n 0 1764.6n 0 1764.8n 0 1765.0n 0 1765.2n 0 1765.4n 0 1765.6n 0 1765.8n 0
+ 1766.0n 0 1766.2n 0 1766.4n 0 1766.6n 0 1766.8n 0 1767.0n 0 1767.2n 0 1767.4n 0 1767.6n 0 1767.8n 0 1768.0n 0
+ 1768.2n 0 1768.4n 0 1768.6n 0 1768.8n 0 1769.0n 0 1769.2n 0 1769.4n 0 1769.6n 0 1769.8n 0 1770.0n 0 1770.2n 0
+ 1770.4n 0 1770.6n 0 1770.8n 0 1771.0n 0 1771.2n 0 1771.4n 0 1771.6n 0 1771.8n 0 1772.0n 0 1772.2n 0 1772.4n 0
+ 1772.6n 0 1772.8n 0 1773.0n 0 1773.2n 0 1773.4n 0 1773.6n 0 1773.8n 0 1774.0n 0 1774.2n 0 1774.4n 0 1774.6n 0
+ 1774.8n 0 1775.0n 0 1775.2n 0 1775.4n 0 1775.6n 0 1775.8n 0 1776.0n 0 1776.2n 0 1776.4n 0 1776.6n 0 1776.8n 0
+ 1777.0n 0 1777.2n 0 1777.4n 0 1777.6n 0 1777.8n 0 1778.0n 0 1778.2n 0 1778.4n 0 1778.6n 0 1778.8n 0 1779.0n 0
+ 1779.2n 0 1779.4n 0 1779.6n 0 1779.8n 0 1780.0n 0 1780.2n 0 1780.4n 0 1780.6n 0 1780.8n 0 1781.0n 0 1781.2n 0
+ 1781.4n 0 1781.6n 0 1781.8n 0 1782.0n 0 1782.2n 0 1782.4n 0 1782.6n 0 1782.8n 0 1783.0n 0 1783.2n 0 1783.4n 0
+ 1783.6n 0 1783.8n 0 1784.0n 0 1784.2n 0 1784.4n 0 1784.6n 0 1784.8n 0 1785.0n 0 1785.2n 0 1785.4n 0 1785.6n 0
+ 1785.8n 0 1786.0n 0 1786.2n 0 1786.4n 0 1786.6n 0 1786.8n 0 1787.0n 0 1787.2n 0 1787.4n 0 1787.6n 0 1787.8n 0
+ 1788.0n 0 1788.2n 0 1788.4n 0 1788.6n 0 1788.8n 0 1789.0n 0 1789.2n 0 1789.4n 0 1789.6n 0 1789.8n 0 2999.0n 0
+ 2999.2n 0 2999.4n 0 2999.6n 0 2999.8n 0 3000.0n 0 3000.2n 0 3000.4n 0 3000.6n 0 3000.8n 0 3001.0n 0 3001.2n 0
+ 3001.4n 0 3001.6n 0 3001.8n 0 3002.0n 0 3002.2n 0 3002.4n 0 3002.6n 0 3002.8n 0 3003.0n 0 3003.2n 0 3003.4n 0
+ 3003.6n 0 3003.8n 0 3004.0n 0 3004.2n 0 3004.4n 0 3004.6n 0 3004.8n 0 3005.0n 0 3005.2n 0 3005.4n 0 3005.6n 0
+ 3005.8n 0 3006.0n 0 3006.2n 0 3006.4n 0 3006.6n 0 3006.8n 0 3007.0n 0 3007.2n 0 3007.4n 0 3007.6n 0 3007.8n 0
+ 3008.0n 0 3008.2n 0 3008.4n 0 3008.6n 0 3008.8n 0 3009.0n 0 3009.2n 0 3009.4n 0 3009.6n 0 3009.8n 0 3010.0n 0
+ 3010.2n 0 3010.4n 0 3010.6n 0 3010.8n 0 3011.0n 0 3011.2n 0 3011.4n 0 3011.6n 0 3011.8n 0 3012.0n 0 3012.2n 0
+ 3012.4n 0 3012.6n 0 3012.8n 0 3013.0n 0 3013.2n 0 3013.4n 0 3013.6n 0 3013.8n 0 3014.0n 0 3014.2n 0 3014.4n 0
+ 3014.6n 0 3014.8n 0 3015.0n 0 3015.2n 0 3015.4n 0 3015.6n 0 3015.8n 0 3016.0n 0 3016.2n 0 3016.4n 0 3016.6n 0
+ 3016.8n 0 3017.0n 0 3017.2n 0 3017.4n 0 3017.6n 0 3017.8n 0 3018.0n 0 3018.2n 0 3018.4n 0 3018.6n 0 3018.8n 0
+ 3019.0n 0 3019.2n 0 3019.4n 0 3019.6n 0 3019.8n 0 3020.0n 0 3020.2n 0 3020.4n 0 3020.6n 0 3020.8n 0 3021.0n 0
+ 3021.2n 0 3021.4n 0 3021.6n 0 3021.8n 0 3022.0n 0 3022.2n 0 3022.4n 0 3022.6n 0 3022.8n 0 3023.0n 0 3023.2n 0
+ 3023.4n 0 3023.6n 0 3023.8n 0 3024.0n 0 3024.2n 0 3024.4n 0 3024.6n 0 3024.8n 0 3025.0n 0 3025.2n 0 3025.4n 0
+ 3025.6n 0 3025.8n 0 3026.0n 0 3026.2n 0 3026.4n 0 3026.6n 0 3026.8n 0 3027.0n 0 3027.2n 0 3027.4n 0 3027.6n 0
+ 3027.8n 0 3028.0n 0 3028.2n 0 3028.4n 0 3028.6n 0 3028.8n 0 3029.0n 0 3029.2n 0 3029.4n 0 3029.6n 0 3029.8n 0
+ 3030.0n 0 3030.2n 0 3030.4n 0 3030.6n 0 3030.8n 0 3031.0n 0 3031.2n 0 3031.4n 0 3031.6n 0 3031.8n 0 3032.0n 0
+ 3032.2n 0 3032.4n 0 3032.6n 0 3032.8n 0 3033.0n 0 3033.2n 0 3033.4n 0 3033.6n 0 3033.8n 0 3034.0n 0 3034.2n 0
+ 3034.4n 0 3034.6n 0 3034.8n 0 3035.0n 0 3035.2n 0 3035.4n 0 3035.6n 0 3035.8n 0 3036.0n 0 3036.2n 0 3036.4n 0
+ 3036.6n 0 3036.8n 0 3037.0n 0 3037.2n 0 3037.4n 0 3037.6n 0 3037.8n 0 3038.0n 0 3038.2n 0 3038.4n 0 3038.6n 0
+ 3038.8n 0 3039.0n 0 3039.2n 0 3039.4n 0 3039.6n 0 3039.8n 0 4249.0n 0 4249.2n 0 4249.4n 0 4249.6n 0 4249.8n 0
+ 4250.0n 0 4250.2n 0 4250.4n 0 4250.6n 0 4250.8n 0 4251.0n 0 4251.2n 0 4251.4n 0 4251.6n 0 4251.8n 0 4252.0n 0
+ 4252.2n 0 4252.4n 0 4252.6n 0 4252.8n 0 4253.0n 0 4253.2n 0 4253.4n 0 4253.6n 0 4253.8n 0 4254.0n 0 4254.2n 0
+ 4254.4n 0 4254.6n 0 4254.8n 0 4255.0n 0 4255.2n 0 4255.4n 0 4255.6n 0 4255.8n 0 4256.0n 0 4256.2n 0 4256.4n 0
+ 4256.6n 0 4256.8n 0 4257.0n 0 4257.2n 0 4257.4n 0 4257.6n 0 4257.8n 0 4258.0n 0 4258.2n 0 4258.4n 0 4258.6n 0
+ 4258.8n 0 4259.0n 0 4259.2n 0 4259.4n 0 4259.6n 0 4259.8n 0 4260.0n 0 4260.2n 0 4260.4n 0 4260.6n 0 4260.8n 0
+ 4261.0n 0 4261.2n 0 4261.4n 0 4261.6n 0 4261.8n 0 4262.0n 0 4262.2n 0 4262.4n 0 4262.6n 0 4262.8n 0 4263.0n 0
+ 4263.2n 0 4263.4n 0 4263.6n 0 4263.8n 0 4264.0n 0 4264.2n 0 4264.4n 0 4264.6n 0 4264.8n 0 4265.0n 0 4265.2n 0
+ 4265.4n 0 4265.6n 0 4265.8n 0 4266.0n 0 4266.2n 0 4266.4n 0 4266.6n 0 4266.8n 0 4267.0n 0 4267.2n 0 4267.4n 0
+ 4267.6n 0 4267.8n 0 4268.0n 0 4268.2n 0 4268.4n 0 4268.6n 0 4268.8n 0 4269.0n 0 4269.2n 0 4269.4n 0 4269.6n 0
+ 4269.8n 0 4270.0n 0 4270.2n 0 4270.4n 0 4270.6n 0 4270.8n 0 4271.0n 0 4271.2n 0 4271.4n 0 4271.6n 0 4271.8n 0
+ 4272.0n 0 4272.2n 0 4272.4n 0 4272.6n 0 4272.8n 0 4273.0n 0 4273.2n 0 4273.4n 0 4273.6n 0 4273.8n 0 4274.0n 0
+ 4274.2n 0 4274.4n 0 4274.6n 0 4274.8n 0 4275.0n 0 4275.2n 0 4275.4n 0 4275.6n 0 4275.8n 0 4276.0n 0 4276.2n 0
+ 4276.4n 0 4276.6n 0 4276.8n 0 4277.0n 0 4277.2n 0 4277.4n 0 4277.6n 0 4277.8n 0 4278.0n 0 4278.2n 0 4278.4n 0
+ 4278.6n 0 4278.8n 0 4279.0n 0 4279.2n 0 4279.4n 0 4279.6n 0 4279.8n 0 4280.0n 0 4280.2n 0 4280.4n 0 4280.6n 0
+ 4280.8n 0 4281.0n 0 4281.2n 0 4281.4n 0 4281.6n 0 4281.8n 0 4282.0n 0 4282.2n 0 4282.4n 0 4282.6n 0 4282.8n 0
+ 4283.0n 0 4283.2n 0 4283.4n 0 4283.6n 0 4283.8n 0 4284.0n 0 4284.2n 0 4284.4n 0 4284.6n 0 4284.8n 0 4285.0n 0
+ 4285.2n 0 4285.4n 0 4285.6n 0 4285.8n 0 4286.0n 0 4286.2n 0 4286.4n 0 4286.6n 0 4286.8n 0 4287.0n 0 4287.2n 0
+ 4287.4n 0 4287.6n 0 4287.8n 0 4288.0n 0 4288.2n 0 4288.4n 0 4288.6n 0 4288.8n 0 4289.0n 0 4289.2n 0 4289.4n 0
+ 4289.6n 0 4289.8n 0 5499.0n 0 5499.2n 0 5499.4n 0 5499.6n 0 5499.8n 0 5500.0n 0 5500.2n 0 5500.4n 0 5500.6n 0
+ 5500.8n 0 5501.0n 0 5501.2n 0 5501.4n 0 5501.6n 0 5501.8n 0 5502.0n 0 5502.2n 0 5502.4n 0 5502.6n 0 5502.8n 0
+ 5503.0n 0 5503.2n 0 5503.4n 0 5503.6n 0 5503.8n 0 5504.0n 0 5504.2n 0 5504.4n 0 5504.6n 0 5504.8n 0 5505.0n 0
+ 5505.2n 0 5505.4n 0 5505.6n 0 5505.8n 0 5506.0n 0 5506.2n 0 5506.4n 0 5506.6n 0 5506.8n 0 5507.0n 0 5507.2n 0
+ 5507.4n 0 5507.6n 0 5507.8n 0 5508.0n 0 5508.2n 0 5508.4n 0 5508.6n 0 5508.8n 0 5509.0n 0 5509.2n 0 5509.4n 0
+ 5509.6n 0 5509.8n 0 5510.0n 0 5510.2n 0 5510.4n 0 5510.6n 0 5510.8n 0 5511.0n 0 5511.2n 0 5511.4n 0 5511.6n 0
+ 5511.8n 0 5512.0n 0 5512.2n 0 5512.4n 0 5512.6n 0 5512.8n 0 5513.0n 0 5513.2n 0 5513.4n 0 5513.6n 0 5513.8n 0
+ 5514.0n 0 5514.2n 0 5514.4n 0 5514.6n 0 5514.8n 0 5515.0n 0 5515.2n 0 5515.4n 0 5515.6n 0 5515.8n 0 5516.0n 0
+ 5516.2n 0 5516.4n 0 5516.6n 0 5516.8n 0 5517.0n 0 5517.2n 0 5517.4n 0 5517.6n 0 5517.8n 0 5518.0n 0 5518.2n 0
+ 5518.4n 0 5518.6n 0 5518.8n 0 5519.0n 0 5519.2n 0 5519.4n 0 5519.6n 0 5519.8n 0 5520.0n 0 5520.2n 0 5520.4n 0
+ 5520.6n 0 5520.8n 0 5521.0n 0 5521.2n 0 5521.4n 0 5521.6n 0 5521.8n 0 5522.0n 0 5522.2n 0 5522.4n 0 5522.6n 0
+ 5522.8n 0 5523.0n 0 5523.2n 0 5523.4n 0 5523.6n 0 5523.8n 0 5524.0n 0 5524.2n 0 5524.4n 0 5524.6n 0 5524.8n 0
+ 5525.0n 0 5525.2n 0 5525.4n 0 5525.6n 0 5525.8n 0 5526.0n 0 5526.2n 0 5526.4n 0 5526.6n 0 5526.8n 0 5527.0n 0
+ 5527.2n 0 5527.4n 0 5527.6n 0 5527.8n 0 5528.0n 0 5528.2n 0 5528.4n 0 5528.6n 0 5528.8n 0 5529.0n 0 5529.2n 0
+ 5529.4n 0 5529.6n 0 5529.8n 0 5530.0n 0 5530.2n 0 5530.4n 0 5530.6n 0 5530.8n 0 5531.0n 0 5531.2n 0 5531.4n 0
+ 5531.6n 0 5531.8n 0 5532.0n 0 5532.2n 0 5532.4n 0 5532.6n 0 5532.8n 0 5533.0n 0 5533.2n 0 5533.4n 0 5533.6n 0
+ 5533.8n 0 5534.0n 0 5534.2n 0 5534.4n 0 5534.6n 0 5534.8n 0 5535.0n 0 5535.2n 0 5535.4n 0 5535.6n 0 5535.8n 0
+ 5536.0n 0 5536.2n 0 5536.4n 0 5536.6n 0 5536.8n 0 5537.0n 0 5537.2n 0 5537.4n 0 5537.6n 0 5537.8n 0 5538.0n 0
+ 5538.2n 0 5538.4n 0 5538.6n 0 5538.8n 0 5539.0n 0 5539.2n 0 5539.4n 0 5539.6n 0 5539.8n 0 5.9u 0)
RBRK brk 0 1meg

* next stage: the logic's input inverter
XLN dl d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XLP dl d vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
CLW d 0 2f

.save v(d) v(clk) v(in) v(ref) i(vdd)

.control
set num_threads=1
let vddv = @vdd[dc]
let half = vddv / 2
let vrefv = @vref[dc]
set nbad = 0

* ---- one threshold by bisection; uses $code, leaves the result in $thr (V)
* (written out inline in the loop below: ngspice has no procedures)

foreach code 0 63 31 7 8 15 16 17 18 19 32 47 48
  * trim pins from the code's bits
  let cc = $code
  let k = 0
  while k < 6
    let bit = floor(cc / 2^k) - 2 * floor(cc / 2^(k+1))
    let lvl = bit * vddv
    set kk = "$&k"
    alter vt$kk dc = $&lvl
    let k = k + 1
  end
  * bracket: the full span for codes 0 and 63; for 31, a wide window about the straight line
  * through them; for the rest, a narrow window about the parabola through codes 0, 31 and 63
  let nit = 9
  if $code = 0
    let lo = -0.10
    let hi = 0.16
    let nit = 11
  end
  if $code = 63
    let lo = -0.10
    let hi = 0.24
    let nit = 11
  end
  if $code = 31
    let pred = $thr0 + ($thr63 - $thr0) * cc / 63
    let lo = pred - 0.04
    let hi = pred + 0.01
    let nit = 10
  end
  if nit = 9
    let pred = $thr0 * (cc - 31) * (cc - 63) / (31 * 63) + $thr31 * cc * (cc - 63) / (31 * (31 - 63)) + $thr63 * cc * (cc - 31) / (63 * 32)
    let lo = pred - 0.008
    let hi = pred + 0.008
  end
  let lo0 = lo
  let hi0 = hi
  let it = 0
  while it < nit
    let mid = (lo + hi) / 2
    let vin = vrefv + mid
    alter vin dc = $&vin
    tran 5n 5.9u
    let dval = -1
    meas tran dval find v(d) at=5.85u
    set dvs = "$&dval"
    setplot const
    destroy all
    let dval = $dvs
    if dval < -0.5
      echo "slicer_trim: decision not read at code $code"
      set nbad = 1
    end
    if dval > vddv / 2
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
  end
  let thrv = (lo + hi) / 2
  if (thrv - lo0) < 0.5m
    echo "slicer_trim: threshold of code $code at the low end of its bracket"
    set nbad = 1
  end
  if (hi0 - thrv) < 0.5m
    echo "slicer_trim: threshold of code $code at the high end of its bracket"
    set nbad = 1
  end
  set thr$code = "$&thrv"
  echo "threshold code $code : $&thrv V"
end

* ---- figures from the thresholds
let t0 = $thr0
let t7 = $thr7
let t8 = $thr8
let t15 = $thr15
let t16 = $thr16
let t17 = $thr17
let t18 = $thr18
let t19 = $thr19
let t31 = $thr31
let t32 = $thr32
let t47 = $thr47
let t48 = $thr48
let t63 = $thr63
let lsb = (t48 - t16) / 32
let s1 = abs((t8 - t7) / lsb - 1)
let s2 = abs((t16 - t15) / lsb - 1)
let s3 = abs((t17 - t16) / lsb - 1)
let s4 = abs((t18 - t17) / lsb - 1)
let s5 = abs((t19 - t18) / lsb - 1)
let s6 = abs((t32 - t31) / lsb - 1)
let s7 = abs((t48 - t47) / lsb - 1)
let dnl = s1
if s2 > dnl
  let dnl = s2
end
if s3 > dnl
  let dnl = s3
end
if s4 > dnl
  let dnl = s4
end
if s5 > dnl
  let dnl = s5
end
if s6 > dnl
  let dnl = s6
end
if s7 > dnl
  let dnl = s7
end
* monotonic over the measured codes
if (t7 <= t0) | (t8 <= t7) | (t15 <= t8) | (t16 <= t15) | (t17 <= t16) | (t18 <= t17) | (t19 <= t18) | (t31 <= t19) | (t32 <= t31) | (t47 <= t32) | (t48 <= t47) | (t63 <= t48)
  echo "slicer_trim: threshold not monotonic in the code"
  set nbad = 1
end
* zero code: interpolated between the measured codes that straddle zero
let zc = -1
if (t0 <= 0) & (t7 > 0)
  let zc = 0 + 7 * (0 - t0) / (t7 - t0)
end
if (t7 <= 0) & (t8 > 0)
  let zc = 7 + (0 - t7) / (t8 - t7)
end
if (t8 <= 0) & (t15 > 0)
  let zc = 8 + 7 * (0 - t8) / (t15 - t8)
end
if (t15 <= 0) & (t16 > 0)
  let zc = 15 + (0 - t15) / (t16 - t15)
end
if (t16 <= 0) & (t17 > 0)
  let zc = 16 + (0 - t16) / (t17 - t16)
end
if (t17 <= 0) & (t18 > 0)
  let zc = 17 + (0 - t17) / (t18 - t17)
end
if (t18 <= 0) & (t19 > 0)
  let zc = 18 + (0 - t18) / (t19 - t18)
end
if (t19 <= 0) & (t31 > 0)
  let zc = 19 + 12 * (0 - t19) / (t31 - t19)
end
if (t31 <= 0) & (t32 > 0)
  let zc = 31 + (0 - t31) / (t32 - t31)
end
if zc < 0
  echo "slicer_trim: zero threshold outside codes 0..32"
  set nbad = 1
end

* ---- decision time: code 18, IN from 1 mV below to 1 mV above its threshold just after the
* fourth decision (4.25 us); the fifth decision (5.5 us) is timed from the CLK pin to D
let k = 0
while k < 6
  let bit = floor(18 / 2^k) - 2 * floor(18 / 2^(k+1))
  let lvl = bit * vddv
  set kk = "$&k"
  alter vt$kk dc = $&lvl
  let k = k + 1
end
let vin = vrefv + t18 - 1m
alter vin dc = $&vin
alter @vstep[pwl] = [ 0 0 4.27u 0 4.272u 2m ]
tran 5n 5.9u
let tdec = -1
meas tran tdec trig v(clk) val=$&half rise=1 td=5.4u targ v(d) val=$&half rise=1 td=5.4u
let dpre = -1
meas tran dpre find v(d) at=5.45u
set s1 = "$&tdec"
set s2 = "$&dpre"
setplot const
destroy all
let tdec = $s1
let dpre = $s2
if (tdec <= 0) | (dpre < -0.5) | (dpre > vddv / 2)
  echo "slicer_trim: decision time not measured"
  set nbad = 1
end
let tdecns = tdec * 1e9

* ---- kickback and supply current: code 18, IN toggling 10 mV about its threshold every cycle
* (D changes at every decision); kickback at the pins outside the networks, over two cycles with
* IN held 2 mV above the threshold
alter @vstep[pwl] = [ 0 0 1u 0 ]
let vin = vrefv + t18 + 2m
alter vin dc = $&vin
tran 5n 5.9u
let kin1 = 0
let kin2 = 0
let kr1 = 0
let kr2 = 0
let kd1 = 0
let kd2 = 0
let dvin = v(in) - vin
let dvref = v(ref) - vrefv
let ddiff = dvin - dvref
meas tran kin1 max dvin from=3.3u to=5.8u
meas tran kin2 min dvin from=3.3u to=5.8u
meas tran kr1 max dvref from=3.3u to=5.8u
meas tran kr2 min dvref from=3.3u to=5.8u
meas tran kd1 max ddiff from=3.3u to=5.8u
meas tran kd2 min ddiff from=3.3u to=5.8u
set s1 = "$&kin1"
set s2 = "$&kin2"
set s3 = "$&kr1"
set s4 = "$&kr2"
set s5 = "$&kd1"
set s6 = "$&kd2"
setplot const
destroy all
let kickin = abs($s1) * 1000
if abs($s2) * 1000 > kickin
  let kickin = abs($s2) * 1000
end
let kickref = abs($s3) * 1000
if abs($s4) * 1000 > kickref
  let kickref = abs($s4) * 1000
end
let kick = abs($s5) * 1000
if abs($s6) * 1000 > kick
  let kick = abs($s6) * 1000
end
let vsq = 10m
alter @vstep[pwl] = [ 0 -10m 1.9u -10m 1.902u 10m 3.15u 10m 3.152u -10m 4.4u -10m 4.402u 10m 5.65u 10m 5.652u -10m ]
tran 5n 5.9u
let idd = 0
let nd1 = -1
let nd2 = -1
meas tran idd avg i(vdd) from=2.99u to=5.49u
meas tran nd1 find v(d) at=4.2u
meas tran nd2 find v(d) at=5.45u
set s1 = "$&idd"
set s2 = "$&nd1"
set s3 = "$&nd2"
setplot const
destroy all
let iddua = -($s1) * 1e6
if ($s2 < half) | ($s3 > half) | ($s3 < -0.5)
  echo "slicer_trim: D did not follow the toggling input"
  set nbad = 1
end

if $nbad = 0
  let v0 = t0 * 1000
  let v18 = t18 * 1000
  let v63 = t63 * 1000
  let vl = lsb * 1000
  echo "thr_c0_mv = $&v0"
  echo "thr_c18_mv = $&v18"
  echo "thr_c63_mv = $&v63"
  echo "lsb_mv = $&vl"
  echo "dnl_max_lsb = $&dnl"
  echo "zero_code = $&zc"
  echo "idd_ua = $&iddua"
  echo "tdec_ns = $&tdecns"
  echo "kick_in_mv = $&kickin"
  echo "kick_ref_mv = $&kickref"
  echo "kick_mv = $&kick"
else
  echo "slicer_trim: figures withheld, see the messages above"
end
.endc
.end
