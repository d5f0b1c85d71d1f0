* weicds_core, extracted by Magic
