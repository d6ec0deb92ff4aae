# Equations (1) and (2) of "A Low-Power 2.4-GHz Transmitter/Receiver CMOS IC"
# (Zolfaghari and Razavi), Section V-A, typed from the printed text in sympy syntax.
# Symbols: s, omega, G_m0 to G_m3, R_P, C_F, C_L, k, T, Gamma.

[equation_1]
about = "V_out/V_in of the second-order noninvasive filter of Fig. 10"
expression = "G_m0*R_P*(1 + C_F*C_L/(G_m2*G_m3)*s**2)/(1 + R_P*C_F*s + C_F*C_L/(G_m2*G_m3)*(R_P*G_m1 + 1)*s**2)"

[equation_2]
about = "output noise of G_m1 to G_m3, each a current of 4kT*Gamma*G_m"
expression = "4*k*T*Gamma*R_P**2*(C_F*C_L/(G_m2*G_m3))**2*omega**2*(omega**2*(G_m1 + G_m3) + G_m3**2*G_m1/C_L**2)/((1 - C_F*C_L/(G_m2*G_m3)*(R_P*G_m1 + 1)*omega**2)**2 + R_P**2*C_F**2*omega**2)"
