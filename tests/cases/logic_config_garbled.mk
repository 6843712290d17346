export DESIGN_NAME = mrss_control
export COLUMNS = thirty-two
