* camis
.subckt camis INP INN VCMI VREF IREF CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN HOLD VDDA VSSA VDDD VSSD
xphases CLK RST_N int_n_pre int_nb_pre int_p_pre int_pb_pre clamp HOLD VDDD VSSD camis_phases
xboost clamp gate VREF VDDA VSSA camis_boost
xsteer int_n_pre int_nb_pre int_p_pre int_pb_pre int_n int_nb int_p int_pb vbp_steer VDDA VSSA camis_steer
xbias IREF vbn_casc vbp_return vbp_steer vbn_buf vbn_trim VCMI VREF VDDA VSSA camis_bias
xtail src_inp src_inn IREF vbn_casc VSSA camis_tail
xcore INP INN src_inp src_inn holdp holdn VREF int_n int_nb int_p int_pb gate vbp_return VDDA VSSA camis_core
xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 holdp holdn VREF int_n int_nb vbn_trim VDDA VSSA camis_trim
xbuffer holdp holdn OUTP OUTN vbn_buf VDDA VSSA camis_buffer
.ends camis
