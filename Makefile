# Torab views and checks

CARGO ?= cargo
TORAB := target/release/torab
RECORD := designs/acbc.toml
CONFIGS := signoff/acbc.toml

.PHONY: all views commit-views test check clean

all: views

$(TORAB): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

# Build every view under build/; the committed SPICE and LEF views stay untouched
views: $(TORAB) $(RECORD)
	$(TORAB) build --record $(RECORD) --out build

# Copy freshly built SPICE and LEF views over the committed ones
commit-views: views
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/

test:
	$(CARGO) test --locked

check: test views
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build target
