* Kaudro: 1.2 V, 30 mA low-dropout regulator with a power-good output
.subckt kaudro vin vout vref gnd dvdd pgok
xl vin vout vref gnd dvdd pgok fb fb vout kaudro_loop
.ends kaudro
