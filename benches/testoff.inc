* TEST MODE OFF
* TM, VTRIM and the logic's inputs held at GND, the pins' state outside production test
rtm tm 0 1k
rvtrim vtrim 0 1k
rclk clk 0 1k
rrstn rstn 0 1k
rstart start 0 1k

.include sar_idle.inc
