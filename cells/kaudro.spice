* Kaudro: 1.2 V, 30 mA low-dropout regulator
.subckt kaudro vin vout vref gnd
xl vin vout vref gnd fb fb vout kaudro_loop
.ends kaudro
