* tank noise for the start-up bench, written by scripts/tank_noise.py; do not edit
* 180 tones of 4.5826e-08 A between 1.6 and 3.4 GHz, 10.2 pA/rtHz, seed 2
.subckt tank_noise plus minus enable vss level=1.2
bnoise plus minus i = v(enable, vss) / {level} * 4.582576e-08 * (
+ sin(1.011316590e+10 * time + 5.955376) +
+ sin(1.011948157e+10 * time + 0.533266) +
+ sin(1.023125614e+10 * time + 4.624236) +
+ sin(1.028367245e+10 * time + 1.936078) +
+ sin(1.034249650e+10 * time + 3.812648) +
+ sin(1.040377388e+10 * time + 0.995149) +
+ sin(1.045714738e+10 * time + 2.472633) +
+ sin(1.053834765e+10 * time + 6.250636) +
+ sin(1.061540359e+10 * time + 3.419165) +
+ sin(1.064653418e+10 * time + 1.685406) +
+ sin(1.068367221e+10 * time + 0.172441) +
+ sin(1.077345702e+10 * time + 2.000975) +
+ sin(1.083095577e+10 * time + 5.603278) +
+ sin(1.090294460e+10 * time + 3.521790) +
+ sin(1.094757851e+10 * time + 0.149905) +
+ sin(1.101600362e+10 * time + 0.858895) +
+ sin(1.109046445e+10 * time + 6.274914) +
+ sin(1.116361680e+10 * time + 1.142556) +
+ sin(1.124021460e+10 * time + 5.006190) +
+ sin(1.129304552e+10 * time + 5.696296) +
+ sin(1.135766706e+10 * time + 4.962131) +
+ sin(1.139479450e+10 * time + 6.163658) +
+ sin(1.149583528e+10 * time + 1.012753) +
+ sin(1.154560459e+10 * time + 4.493426) +
+ sin(1.159005200e+10 * time + 3.332323) +
+ sin(1.165468130e+10 * time + 5.810891) +
+ sin(1.171819344e+10 * time + 5.224622) +
+ sin(1.177179424e+10 * time + 5.547116) +
+ sin(1.186891823e+10 * time + 2.896625) +
+ sin(1.191089019e+10 * time + 5.782607) +
+ sin(1.198352808e+10 * time + 3.057452) +
+ sin(1.201482073e+10 * time + 2.039944) +
+ sin(1.210767117e+10 * time + 1.043447) +
+ sin(1.218359523e+10 * time + 1.684758) +
+ sin(1.224664305e+10 * time + 1.945042) +
+ sin(1.231236416e+10 * time + 4.437222) +
+ sin(1.234672609e+10 * time + 3.253105) +
+ sin(1.241880463e+10 * time + 3.694166) +
+ sin(1.246030066e+10 * time + 1.305762) +
+ sin(1.253570186e+10 * time + 5.869465) +
+ sin(1.260553151e+10 * time + 0.473597) +
+ sin(1.268074972e+10 * time + 4.561274) +
+ sin(1.274906388e+10 * time + 1.202619) +
+ sin(1.280166225e+10 * time + 0.369193) +
+ sin(1.285872157e+10 * time + 1.715936) +
+ sin(1.289476862e+10 * time + 5.500873) +
+ sin(1.295003862e+10 * time + 3.282101) +
+ sin(1.305984841e+10 * time + 1.538325) +
+ sin(1.308225022e+10 * time + 5.532858) +
+ sin(1.315842999e+10 * time + 4.504799) +
+ sin(1.319669179e+10 * time + 2.276756) +
+ sin(1.326832060e+10 * time + 4.227110) +
+ sin(1.332556181e+10 * time + 5.997691) +
+ sin(1.338477716e+10 * time + 4.583103) +
+ sin(1.344734513e+10 * time + 1.606548) +
+ sin(1.355995297e+10 * time + 0.987203) +
+ sin(1.358322491e+10 * time + 4.344794) +
+ sin(1.365873794e+10 * time + 0.271189) +
+ sin(1.375954760e+10 * time + 0.951401) +
+ sin(1.376245467e+10 * time + 2.162679) +
+ sin(1.386166431e+10 * time + 4.665011) +
+ sin(1.389294675e+10 * time + 2.118777) +
+ sin(1.395060729e+10 * time + 2.818972) +
+ sin(1.405963055e+10 * time + 4.649222) +
+ sin(1.413101069e+10 * time + 4.747965) +
+ sin(1.419135601e+10 * time + 4.431814) +
+ sin(1.422970441e+10 * time + 1.417032) +
+ sin(1.430435173e+10 * time + 1.987409) +
+ sin(1.433207443e+10 * time + 2.813748) +
+ sin(1.444345734e+10 * time + 0.801335) +
+ sin(1.448808006e+10 * time + 2.468994) +
+ sin(1.454650407e+10 * time + 0.903707) +
+ sin(1.463729160e+10 * time + 1.627951) +
+ sin(1.467790277e+10 * time + 2.637402) +
+ sin(1.470378668e+10 * time + 3.505704) +
+ sin(1.477431771e+10 * time + 0.356766) +
+ sin(1.483042573e+10 * time + 1.012630) +
+ sin(1.489717299e+10 * time + 3.990298) +
+ sin(1.498591590e+10 * time + 6.179300) +
+ sin(1.507550602e+10 * time + 6.248786) +
+ sin(1.509425150e+10 * time + 2.794117) +
+ sin(1.515823361e+10 * time + 3.714854) +
+ sin(1.524452583e+10 * time + 5.027852) +
+ sin(1.531271939e+10 * time + 1.612324) +
+ sin(1.535755109e+10 * time + 3.306149) +
+ sin(1.539410715e+10 * time + 0.223049) +
+ sin(1.548231689e+10 * time + 0.698533) +
+ sin(1.556494350e+10 * time + 1.513403) +
+ sin(1.558856849e+10 * time + 1.142032) +
+ sin(1.565967859e+10 * time + 1.365673) +
+ sin(1.574068210e+10 * time + 2.917931) +
+ sin(1.579025578e+10 * time + 4.032289) +
+ sin(1.584697559e+10 * time + 5.696101) +
+ sin(1.595697323e+10 * time + 4.580009) +
+ sin(1.598654298e+10 * time + 3.213858) +
+ sin(1.605863263e+10 * time + 0.321917) +
+ sin(1.611121913e+10 * time + 3.299078) +
+ sin(1.615917295e+10 * time + 0.589280) +
+ sin(1.626105041e+10 * time + 2.300802) +
+ sin(1.630607285e+10 * time + 5.789643) +
+ sin(1.637464129e+10 * time + 1.819490) +
+ sin(1.646091010e+10 * time + 2.338769) +
+ sin(1.646314277e+10 * time + 4.305934) +
+ sin(1.653113355e+10 * time + 1.922167) +
+ sin(1.664042640e+10 * time + 4.225893) +
+ sin(1.665142891e+10 * time + 2.836377) +
+ sin(1.673907635e+10 * time + 3.052767) +
+ sin(1.678918931e+10 * time + 3.699194) +
+ sin(1.684357294e+10 * time + 1.786682) +
+ sin(1.692519861e+10 * time + 5.876477) +
+ sin(1.696941000e+10 * time + 4.743705) +
+ sin(1.703951846e+10 * time + 3.591172) +
+ sin(1.711488036e+10 * time + 2.910525) +
+ sin(1.720044475e+10 * time + 2.482126) +
+ sin(1.722357623e+10 * time + 0.765104) +
+ sin(1.728381823e+10 * time + 5.341153) +
+ sin(1.738186614e+10 * time + 6.029775) +
+ sin(1.744794394e+10 * time + 0.154998) +
+ sin(1.750867138e+10 * time + 4.883367) +
+ sin(1.757554700e+10 * time + 3.128709) +
+ sin(1.761538656e+10 * time + 2.871640) +
+ sin(1.770593590e+10 * time + 1.689816) +
+ sin(1.775165121e+10 * time + 3.000595) +
+ sin(1.784139979e+10 * time + 5.053880) +
+ sin(1.790280894e+10 * time + 5.252778) +
+ sin(1.792572434e+10 * time + 1.455358) +
+ sin(1.800062153e+10 * time + 1.629892) +
+ sin(1.805961211e+10 * time + 4.267164) +
+ sin(1.815328978e+10 * time + 3.681322) +
+ sin(1.820979277e+10 * time + 0.602855) +
+ sin(1.824360913e+10 * time + 6.269036) +
+ sin(1.829327418e+10 * time + 2.618631) +
+ sin(1.835110074e+10 * time + 0.541292) +
+ sin(1.846599890e+10 * time + 6.211790) +
+ sin(1.851328500e+10 * time + 0.807484) +
+ sin(1.855401892e+10 * time + 1.455812) +
+ sin(1.864037186e+10 * time + 4.279471) +
+ sin(1.868863386e+10 * time + 3.292356) +
+ sin(1.873093380e+10 * time + 3.398533) +
+ sin(1.884641048e+10 * time + 4.748689) +
+ sin(1.885559748e+10 * time + 3.245274) +
+ sin(1.895733547e+10 * time + 1.616416) +
+ sin(1.903144764e+10 * time + 2.896177) +
+ sin(1.908223680e+10 * time + 2.539433) +
+ sin(1.916340939e+10 * time + 4.918576) +
+ sin(1.919974551e+10 * time + 0.909585) +
+ sin(1.925426740e+10 * time + 0.184631) +
+ sin(1.932677416e+10 * time + 5.540623) +
+ sin(1.936354715e+10 * time + 3.205502) +
+ sin(1.944535635e+10 * time + 2.544154) +
+ sin(1.952251398e+10 * time + 5.885271) +
+ sin(1.958502743e+10 * time + 2.968800) +
+ sin(1.966398098e+10 * time + 2.078022) +
+ sin(1.971321824e+10 * time + 4.137383) +
+ sin(1.977705516e+10 * time + 5.353734) +
+ sin(1.980617081e+10 * time + 3.903423) +
+ sin(1.988016946e+10 * time + 4.190708) +
+ sin(1.997909885e+10 * time + 3.988760) +
+ sin(1.998125849e+10 * time + 2.918846) +
+ sin(2.008807080e+10 * time + 5.549441) +
+ sin(2.014703903e+10 * time + 5.127518) +
+ sin(2.017010161e+10 * time + 5.926486) +
+ sin(2.027769024e+10 * time + 3.810400) +
+ sin(2.035157167e+10 * time + 5.558607) +
+ sin(2.036383232e+10 * time + 5.124699) +
+ sin(2.046854433e+10 * time + 1.253735) +
+ sin(2.052994644e+10 * time + 3.683376) +
+ sin(2.055804790e+10 * time + 5.052871) +
+ sin(2.061751063e+10 * time + 3.847343) +
+ sin(2.069897369e+10 * time + 1.593988) +
+ sin(2.077008029e+10 * time + 2.934793) +
+ sin(2.081022374e+10 * time + 6.074463) +
+ sin(2.086475097e+10 * time + 0.019084) +
+ sin(2.095350711e+10 * time + 5.260229) +
+ sin(2.102720755e+10 * time + 4.741729) +
+ sin(2.107914426e+10 * time + 4.239908) +
+ sin(2.113254443e+10 * time + 1.677267) +
+ sin(2.120593267e+10 * time + 0.172962) +
+ sin(2.124218086e+10 * time + 4.737269) +
+ sin(2.131091206e+10 * time + 4.713996) )
bpace pace vss v = v(enable, vss) / {level} * sin(1.507964474e+10 * time)
cpace pace vss 1p
.ends tank_noise
