# Generated from the command.log files of
# signoff sim signoff/predictions.toml op ac dc noise --corner tt_27c --schematic --samples 0
# on the committed sizes at commit 1894763, with blank lines dropped

op = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 0.995071 for 27 C
Note: Compatibility modes selected: hs a
Circuit: apf device operating points
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
id_m0_ua = 1.0367889998e+01
gm_m0_us = 7.0232437900e+01
gds_m0_us = 8.9981115732e-02
gmbs_m0_us = 1.9454647335e+01
vdsat_m0_v = 2.5801373010e-01
vds_m0_v = 1.0763242835e+00
vgs_m0_v = 1.3884635806e+00
cgg_m0_ff = 2.1388169643e+02
id_m1_ua = 1.0367333686e+01
gm_m1_us = 7.0228314966e+01
gds_m1_us = 9.0822847884e-02
gmbs_m1_us = 1.9453541832e+01
vdsat_m1_v = 2.5801373473e-01
vds_m1_v = 1.0701658798e+00
vgs_m1_v = 1.3884635852e+00
cgg_m1_ff = 2.1388944502e+02
id_m4a_ua = 1.0367609964e+01
gm_m4a_us = 4.1698286419e+01
gds_m4a_us = 1.3617584055e-01
gmbs_m4a_us = 1.6265648880e+01
vdsat_m4a_v = 3.5463137282e-01
vds_m4a_v = 9.3735697011e-01
vgs_m4a_v = 1.2730619482e+00
cgg_m4a_ff = 4.9577709219e+02
id_m4b_ua = 1.0367609964e+01
gm_m4b_us = 4.1698286419e+01
gds_m4b_us = 1.3617584055e-01
gmbs_m4b_us = 1.6265648880e+01
vdsat_m4b_v = 3.5463137282e-01
vds_m4b_v = 9.3735697011e-01
vgs_m4b_v = 1.2730619482e+00
cgg_m4b_ff = 4.9577709219e+02
id_m5_ua = 1.0424784763e+01
gm_m5_us = 4.1970911341e+01
gds_m5_us = 5.3197130734e-02
gmbs_m5_us = 1.6366171682e+01
vdsat_m5_v = 3.5463086961e-01
vds_m5_v = 1.6497987313e+00
vgs_m5_v = 1.2730613962e+00
cgg_m5_ff = 4.9445292010e+02
id_m2_ua = 1.0367887360e+01
gm_m2_us = 6.8948889391e+01
gds_m2_us = 3.4217159225e-01
gmbs_m2_us = 2.3018466492e+01
vdsat_m2_v = 2.4911858096e-01
vds_m2_v = 1.2853978033e+00
vgs_m2_v = 1.2856727579e+00
cgg_m2_ff = 7.4358801294e+01
id_m3_ua = 1.0639604440e+01
gm_m3_us = 7.0317854062e+01
gds_m3_us = 2.7599256337e-01
gmbs_m3_us = 2.3450017594e+01
vdsat_m3_v = 2.4911137260e-01
vds_m3_v = 2.1843864286e+00
vgs_m3_v = 1.2856655520e+00
cgg_m3_ff = 7.4346393484e+01
id_m6_ua = 1.0652011199e+01
gm_m6_us = 6.1718460075e+01
gds_m6_us = 1.2324955843e-01
gmbs_m6_us = 2.4758714841e+01
vdsat_m6_v = 2.6032982801e-01
vds_m6_v = 1.1145769612e+00
vgs_m6_v = 1.1148129414e+00
cgg_m6_ff = 3.8061678176e+01
id_m7_ua = 1.0701446212e+01
gm_m7_us = 6.2023657040e+01
gds_m7_us = 7.2182546388e-02
gmbs_m7_us = 2.4877054314e+01
vdsat_m7_v = 2.6032879174e-01
vds_m7_v = 1.6495258492e+00
vgs_m7_v = 1.1148118462e+00
cgg_m7_ff = 3.8037201433e+01
id_m8_ua = 1.0367334402e+01
gm_m8_us = 7.2304738482e+01
gds_m8_us = 1.8793338500e-01
gmbs_m8_us = 2.4033521006e+01
vdsat_m8_v = 2.4790622583e-01
vds_m8_v = 1.2918892564e+00
vgs_m8_v = 1.2919976908e+00
cgg_m8_ff = 4.1795848536e+02
id_m9a_ua = 1.0432523161e+01
gm_m9a_us = 7.2602700222e+01
gds_m9a_us = 1.7770752932e-01
gmbs_m9a_us = 2.4130499233e+01
vdsat_m9a_v = 2.4790550606e-01
vds_m9a_v = 1.6497817676e+00
vgs_m9a_v = 1.2919970090e+00
cgg_m9a_ff = 4.1791215827e+02
id_m9b_ua = 1.0432523161e+01
gm_m9b_us = 7.2602700222e+01
gds_m9b_us = 1.7770752932e-01
gmbs_m9b_us = 2.4130499233e+01
vdsat_m9b_v = 2.4790550606e-01
vds_m9b_v = 1.6497817676e+00
vgs_m9b_v = 1.2919970090e+00
cgg_m9b_ff = 4.1791215827e+02
id_m11_ua = 6.5006689999e-01
id_m14a_na = 8.0582846360e+01
ir1_ua = 6.4466277088e-01
vb_v = 1.2731620306e+00
vcg_v = 2.3261061502e+00
in_v = 9.3755713498e-01
d0_v = 2.0140522877e+00
d1_v = 2.0078938748e+00
d3_v = 1.1150489216e+00
Note: Simulation executed from .control section
res_body_scale = 0.995071
'''

ac = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 0.995071 for 27 C
Note: Compatibility modes selected: hs a
Circuit: apf ac response
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 134
fp_hz               =  5.316515e+05
fp_khz = 5.3165150000e+02
err_band_db         =  1.141415e-01 at=  4.915935e+06
err_100hz_db        =  9.750502e-02
err_5mhz_db         =  1.154389e-01
gain_err_db = 1.1543890000e-01
Note: Simulation executed from .control section
res_body_scale = 0.995071
'''

dc = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 0.995071 for 27 C
Note: Compatibility modes selected: hs a
Circuit: apf supply current
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
idd_ua = 5.4846420805e+01
Note: Simulation executed from .control section
res_body_scale = 0.995071
'''

noise = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 0.995071 for 27 C
Note: Compatibility modes selected: hs a
Circuit: apf output noise
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 94
No. of Data Rows : 1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 2
No. of Data Rows : 1
out_rms_na = 7.7439105628e+00
dr_db = 5.3189810261e+01
Note: Simulation executed from .control section
res_body_scale = 0.995071
'''
