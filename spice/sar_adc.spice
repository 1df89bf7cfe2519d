.subckt sar_adc VINP VINN CLK RST_N DOUT_9 DOUT_8 DOUT_7 DOUT_6 DOUT_5 DOUT_4 DOUT_3 DOUT_2 DOUT_1 DOUT_0 DONE VDD VDDL VSS

* sampling
xsamplep VINP TOPP SAMPLE VSS sample_switch
xsamplen VINN TOPN SAMPLE VSS sample_switch

* arrays
xarrayp TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VSS cdac
xarrayn TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS cdac

* drivers, p side
xdrivep8 DAC_P_8 BP8 VDD VSS dac_driver wp=38.4u ngp=8
xdrivep7 DAC_P_7 BP7 VDD VSS dac_driver wp=19.2u ngp=4
xdrivep6 DAC_P_6 BP6 VDD VSS dac_driver wp=9.6u ngp=2
xdrivep5 DAC_P_5 BP5 VDD VSS dac_driver wp=4.8u
xdrivep4 DAC_P_4 BP4 VDD VSS dac_driver wp=2.4u
xdrivep3 DAC_P_3 BP3 VDD VSS dac_driver wp=1.2u
xdrivep2 DAC_P_2 BP2 VDD VSS dac_driver wp=0.6u
xdrivep1 DAC_P_1 BP1 VDD VSS dac_driver wp=0.3u
xdrivep0 DAC_P_0 BP0 VDD VSS dac_driver wp=0.15u

* drivers, n side
xdriven8 DAC_N_8 BN8 VDD VSS dac_driver wp=38.4u ngp=8
xdriven7 DAC_N_7 BN7 VDD VSS dac_driver wp=19.2u ngp=4
xdriven6 DAC_N_6 BN6 VDD VSS dac_driver wp=9.6u ngp=2
xdriven5 DAC_N_5 BN5 VDD VSS dac_driver wp=4.8u
xdriven4 DAC_N_4 BN4 VDD VSS dac_driver wp=2.4u
xdriven3 DAC_N_3 BN3 VDD VSS dac_driver wp=1.2u
xdriven2 DAC_N_2 BN2 VDD VSS dac_driver wp=0.6u
xdriven1 DAC_N_1 BN1 VDD VSS dac_driver wp=0.3u
xdriven0 DAC_N_0 BN0 VDD VSS dac_driver wp=0.15u

* comparator and bias loop
xckb CKB_CMP CK_CMP VDDL VSS sg13g2_inv_1
xcore TOPP TOPN CK_CMP CKB_CMP OUTP OUTN DIV_EN MID_TRACK PAIR_TRACK PUMP_PRE PUMP_UP_FINE PUMP_DOWN_FINE PUMP_UP_COARSE PUMP_DOWN_COARSE LOW VB VMID VREP VDD VSS core

* shifters
xshiftp OUTP CMP_P VDD VDDL VSS VB level_up
xshiftn OUTN CMP_N VDD VDDL VSS VB level_up
xshiftb LOW LOW_LOGIC VDD VDDL VSS VB level_up

* logic
xlogic CLK RST_N CMP_P CMP_N SAMPLE CK_CMP DAC_P_8 DAC_P_7 DAC_P_6 DAC_P_5 DAC_P_4 DAC_P_3 DAC_P_2 DAC_P_1 DAC_P_0 DAC_N_8 DAC_N_7 DAC_N_6 DAC_N_5 DAC_N_4 DAC_N_3 DAC_N_2 DAC_N_1 DAC_N_0 DOUT_9 DOUT_8 DOUT_7 DOUT_6 DOUT_5 DOUT_4 DOUT_3 DOUT_2 DOUT_1 DOUT_0 DONE FRAME_START VDDL VSS sar_logic
xbiasctrl CLK RST_N FRAME_START LOW_LOGIC DIV_EN MID_TRACK PAIR_TRACK PUMP_PRE PUMP_UP_FINE PUMP_DOWN_FINE PUMP_UP_COARSE PUMP_DOWN_COARSE GEAR VDDL VSS bias_ctrl

* wire estimates
cwtopp TOPP VSS 20f $ wire estimate, array to comparator
cwtopn TOPN VSS 20f $ wire estimate, array to comparator
cwsample SAMPLE VSS 5f $ wire estimate
cwck CK_CMP VSS 3f $ wire estimate
cwckb CKB_CMP VSS 3f $ wire estimate
cwcmpp CMP_P VSS 2f $ wire estimate
cwcmpn CMP_N VSS 2f $ wire estimate
cwgear GEAR VSS 1f $ wire estimate, spare output
.ends sar_adc
