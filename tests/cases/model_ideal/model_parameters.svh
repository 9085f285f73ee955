// Written by hand for tests/test_model_sweeps.py: the plan's ideal channel.
`define MODEL_PARAMETERS \
    .GM_I_S(1.6e-3), .GM_Q_S(1.6e-3), \
    .GM_I_POLE_HZ(1e15), .GM_Q_POLE_HZ(1e15), \
    .GAIN_IA_V_PER_C(3.636363636e10), .GAIN_IB_V_PER_C(3.636363636e10), \
    .GAIN_QA_V_PER_C(3.636363636e10), .GAIN_QB_V_PER_C(3.636363636e10), \
    .READ_IA_TAU_S(1e-9), .READ_IB_TAU_S(1e-9), .READ_QA_TAU_S(1e-9), .READ_QB_TAU_S(1e-9)
