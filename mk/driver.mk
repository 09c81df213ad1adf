# C driver: static library, shared library for the driver bench, known-answer tests

DRIVER_CC     ?= gcc
DRIVER_CFLAGS := -std=c11 -Wall -Wextra -Werror -O2
DRIVER_BUILD  := build/driver
DRIVER_HEADER := driver/pll_driver.h
DRIVER_SOURCE := driver/pll_driver.c
DRIVER_ARCHIVE := $(DRIVER_BUILD)/libpll_driver.a
DRIVER_LIB    := $(DRIVER_BUILD)/libpll_driver.so
DRIVER_TEST   := $(DRIVER_BUILD)/test_pll_driver
DRIVER_TEST_SOURCES := tests/driver/test_pll_driver.c tests/driver/fake_pll.c

.PHONY: driver driver-test

all: driver

driver: $(DRIVER_ARCHIVE) $(DRIVER_LIB)

$(DRIVER_BUILD)/pll_driver.o: $(DRIVER_SOURCE) $(DRIVER_HEADER)
	@mkdir -p $(@D)
	$(DRIVER_CC) $(DRIVER_CFLAGS) -c -o $@ $<

$(DRIVER_ARCHIVE): $(DRIVER_BUILD)/pll_driver.o
	rm -f $@
	ar rcs $@ $^

$(DRIVER_BUILD)/pll_driver.pic.o: $(DRIVER_SOURCE) $(DRIVER_HEADER)
	@mkdir -p $(@D)
	$(DRIVER_CC) $(DRIVER_CFLAGS) -fPIC -c -o $@ $<

$(DRIVER_LIB): $(DRIVER_BUILD)/pll_driver.pic.o
	$(DRIVER_CC) -shared -o $@ $^

$(DRIVER_TEST): $(DRIVER_TEST_SOURCES) tests/driver/fake_pll.h $(DRIVER_HEADER) $(DRIVER_ARCHIVE)
	$(DRIVER_CC) $(DRIVER_CFLAGS) -Idriver -Itests/driver -o $@ $(DRIVER_TEST_SOURCES) $(DRIVER_ARCHIVE)

driver-test: $(DRIVER_TEST)
	@$(DRIVER_TEST) > $(DRIVER_BUILD)/test.log; status=$$?; cat $(DRIVER_BUILD)/test.log; \
	  [ $$status -eq 0 ] && grep -Eq '^[0-9]+ passed, 0 failed$$' $(DRIVER_BUILD)/test.log
