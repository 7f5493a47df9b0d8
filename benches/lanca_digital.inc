* Controller with the bench's 10.24 MHz clock, 2 ns edges through 50 ohm.

* BENCH CLOCK
vclk clksrc 0 pulse(0 {vdd} 10n 2n 2n 46.828125n 97.65625n)
rclk clksrc clkpad 50

.include benches/lanca_controller.inc
