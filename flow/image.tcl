# Saves a picture of the routed horvek_ctrl to HORVEK_IMAGE with the OpenROAD viewer
source $::env(SCRIPTS_DIR)/util.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

gui::show "
  gui::fit
  gui::set_display_controls {Nets/Power} visible false
  gui::set_display_controls {Nets/Ground} visible false
  gui::set_display_controls {Instances/Physical/Fill cell} visible false
  save_image -width 400 $::env(HORVEK_IMAGE)
" false
