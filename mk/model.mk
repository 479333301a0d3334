MODEL_SOURCES := model/warlume_model_params.sv model/warlume_d2v_model.sv model/warlume_ea_model.sv \
  model/warlume_loop_model.sv model/warlume_channel_model.sv rtl/warlume_cal.sv
MODEL_VVP := build/model/warlume_model_cal_tb.vvp

.PHONY: model

model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SOURCES) model/tb/warlume_model_cal_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s warlume_model_cal_tb -o $@ $^
