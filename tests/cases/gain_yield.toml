# Sample folders of signoff sim runs for the gain-yield tests, by case and path

[edges]
"spec/ac/tt_27c/command.log" = '''
fp_khz = 999
gain_err_db = 9.9
'''
"spec/ac/tt_27c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  500.0e+03
fp_khz = 500.0
err_band_db         =  5.0001e-01 at=  1.000000e+02
gain_err_db = 5.0001e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_27c_sample_2/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  505.0e+03
fp_khz = 505.0
err_band_db         =  4.9999e-01 at=  1.000000e+02
gain_err_db = 4.9999e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_27c_sample_3/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  495.0e+03
fp_khz = 495.0
err_band_db         =  5.0000e-01 at=  1.000000e+02
gain_err_db = 5.0000e-01
res_body_scale = 1.000000
'''

[falling]
"spec/ac/tt_125c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  510.0e+03
fp_khz = 510.0
err_band_db         =  2.5e-01 at=  1.000000e+02
gain_err_db = 2.5e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_125c_sample_2/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  490.0e+03
fp_khz = 490.0
err_band_db         =  2.0e-01 at=  1.000000e+02
gain_err_db = 2.0e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_m40c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  520.0e+03
fp_khz = 520.0
err_band_db         =  3.0e-01 at=  1.000000e+02
gain_err_db = 3.0e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_m40c_sample_2/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  480.0e+03
fp_khz = 480.0
err_band_db         =  1.0e-01 at=  1.000000e+02
gain_err_db = 1.0e-01
res_body_scale = 1.000000
'''

[garbled]
"spec/ac/tt_27c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  500.0e+03
fp_khz = 500.0
err_band_db         =  1.0e-01 at=  1.000000e+02
gain_err_db = 1.0e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_27c_sample_2/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  500.0e+03
fp_khz = 500.0
err_band_db         =  1.0e-0x at=  1.000000e+02
gain_err_db = 1.0e-0x
res_body_scale = 1.000000
'''

[no_fp]
"spec/ac/tt_27c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  500.0e+03
err_band_db         =  1.0e-01 at=  1.000000e+02
gain_err_db = 1.0e-01
res_body_scale = 1.000000
'''

[no_gain]
"spec/ac/tt_27c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  500.0e+03
fp_khz = 500.0
err_band_db         =  1.0e-01 at=  1.000000e+02
res_body_scale = 1.000000
'''

[no_log]
"spec/ac/tt_27c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  500.0e+03
fp_khz = 500.0
err_band_db         =  1.0e-01 at=  1.000000e+02
gain_err_db = 1.0e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_27c_sample_2/run.sp" = '''
apf ac response
.end
'''

[no_samples]
"spec/ac/tt_27c/command.log" = '''
fp_khz = 500
gain_err_db = 0.1
'''

[not_finite]
"spec/ac/tt_27c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  500.0e+03
fp_khz = 500.0
err_band_db         =  nan at=  1.000000e+02
gain_err_db = nan
res_body_scale = 1.000000
'''

[rising]
"spec/ac/tt_125c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  490.0e+03
fp_khz = 490.0
err_band_db         =  2.0e-01 at=  1.000000e+02
gain_err_db = 2.0e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_125c_sample_2/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  510.0e+03
fp_khz = 510.0
err_band_db         =  2.5e-01 at=  1.000000e+02
gain_err_db = 2.5e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_m40c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  480.0e+03
fp_khz = 480.0
err_band_db         =  1.0e-01 at=  1.000000e+02
gain_err_db = 1.0e-01
res_body_scale = 1.000000
'''
"spec/ac/tt_m40c_sample_2/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  520.0e+03
fp_khz = 520.0
err_band_db         =  3.0e-01 at=  1.000000e+02
gain_err_db = 3.0e-01
res_body_scale = 1.000000
'''

[two_gains]
"spec/ac/tt_27c_sample_1/command.log" = '''
res_tempco: 10 res_xhigh_po bodies at rs = 2000 ohm/sq scaled by 1.000000 for 27 C
fp_hz               =  500.0e+03
fp_khz = 500.0
err_band_db         =  1.0e-01 at=  1.000000e+02
gain_err_db = 1.0e-01
res_body_scale = 1.000000
gain_err_db = 2.0e-01
'''
