# Cap-low start-up case: the product inputs with a clock 25 % slow at ss_cold.

[supply]
vdd = 0.55
vpp = 1.25
ipp_target = 1.55e-6          # 1.5 uA load plus the comparator

[clock]
frequency = 1.0e6

[device]
is_per_um = 4.5052e-14        # A/um
slope_n = 1.3807
temp_c = 0
c_top_per_um = 1.2216e-15     # F/um of diode width on each stage node
alpha_b = 0.04                # bottom-plate estimate

[capacitor]
density = 2.0e-15             # F/um2, cap_mim_m3_1 nominal
low_factor = 0.89             # low-cap corner

[design]
vth_eff = 0.33                # best efficiency that still starts within t_max
width_um = 1000

[startup]
c_load = 100e-12
i_load = 1.5e-6
v_target = 1.1
t_max = 70e-6
frequency = 0.75e6            # a ring 25 % slow
transfer_fraction = 1.0
