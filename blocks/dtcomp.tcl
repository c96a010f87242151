# dtcomp and its conventional-tail reference

megro::block dtcomp -tail limited
megro::block dtcomp -tail conventional
megro::gds dtcomp
megro::gds dtcomp_conv
