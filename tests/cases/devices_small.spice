* empty device file reached by models_small.lib
